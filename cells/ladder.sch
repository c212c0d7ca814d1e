v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
C {opin.sym} -400 -340 0 1 {name=p4 lab=TM3}
C {opin.sym} -400 -320 0 1 {name=p5 lab=TM2}
C {opin.sym} -400 -300 0 1 {name=p6 lab=TM1}
C {opin.sym} -400 -280 0 1 {name=p7 lab=T0}
C {opin.sym} -400 -260 0 1 {name=p8 lab=TP1}
C {opin.sym} -400 -240 0 1 {name=p9 lab=TP2}
C {opin.sym} -400 -220 0 1 {name=p10 lab=TP3}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=N15}
T {174 ohm, tap time constant under 1 ns with the mim} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=N15}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=N14}
T {174 ohm, tap time constant under 1 ns with the mim} -20 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=N14}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=N13}
T {174 ohm, tap time constant under 1 ns with the mim} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=N13}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=N12}
T {174 ohm, tap time constant under 1 ns with the mim} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=N12}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=TP3}
T {174 ohm, tap time constant under 1 ns with the mim} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R6 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l11 lab=TP3}
C {lab_pin.sym} 0 530 0 1 {name=l12 lab=TP2}
T {174 ohm, tap time constant under 1 ns with the mim} -20 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R7 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l13 lab=TP2}
C {lab_pin.sym} 0 630 0 1 {name=l14 lab=TP1}
T {174 ohm, tap time constant under 1 ns with the mim} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R8 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l15 lab=TP1}
C {lab_pin.sym} 0 730 0 1 {name=l16 lab=T0}
T {174 ohm, tap time constant under 1 ns with the mim} -20 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R9 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l17 lab=T0}
C {lab_pin.sym} 0 830 0 1 {name=l18 lab=TM1}
T {174 ohm, tap time constant under 1 ns with the mim} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R10 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l19 lab=TM1}
C {lab_pin.sym} 0 930 0 1 {name=l20 lab=TM2}
T {174 ohm, tap time constant under 1 ns with the mim} -20 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R11 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l21 lab=TM2}
C {lab_pin.sym} 0 1030 0 1 {name=l22 lab=TM3}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R12 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l23 lab=TM3}
C {lab_pin.sym} 0 1130 0 1 {name=l24 lab=N4}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R13 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l25 lab=N4}
C {lab_pin.sym} 0 1230 0 1 {name=l26 lab=N3}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R14 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l27 lab=N3}
C {lab_pin.sym} 0 1330 0 1 {name=l28 lab=N2}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R15 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 0 1430 0 1 {name=l30 lab=N1}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R16 w=4e-6 l=2.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l31 lab=N1}
C {lab_pin.sym} 0 1530 0 1 {name=l32 lab=VREFN}
T {174 ohm, tap time constant under 1 ns with the mim} -20 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 470 0 1 {name=l33 lab=TP3}
C {lab_pin.sym} 400 530 0 1 {name=l34 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 570 0 1 {name=l35 lab=TP2}
C {lab_pin.sym} 400 630 0 1 {name=l36 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C3 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 670 0 1 {name=l37 lab=TP1}
C {lab_pin.sym} 400 730 0 1 {name=l38 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C4 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 770 0 1 {name=l39 lab=T0}
C {lab_pin.sym} 400 830 0 1 {name=l40 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C5 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 870 0 1 {name=l41 lab=TM1}
C {lab_pin.sym} 400 930 0 1 {name=l42 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C6 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 970 0 1 {name=l43 lab=TM2}
C {lab_pin.sym} 400 1030 0 1 {name=l44 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C7 model=cap_cmim w=30e-6 l=30e-6 spiceprefix=X m=1}
C {lab_pin.sym} 400 1070 0 1 {name=l45 lab=TM3}
C {lab_pin.sym} 400 1130 0 1 {name=l46 lab=VSS}
T {1.35 pf holds the tap through kickback} 380 1145 0 0 0.2 0.2 {}
