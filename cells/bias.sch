v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the drop across rn sets the vds of mn0,
and mn1c holds mn1 at the same vds} -420 60 0 0 0.2 0.2 {}
T {7.3 kohm, 0.15 v at 20 ua keeps mn0 saturated} -300 150 0 0 0.2 0.2 {}
T {cascode, same unit as mn0} -300 250 0 0 0.2 0.2 {}
T {ibias diode, nine 2.2 ua
units at l 2u} -300 340 0 0 0.2 0.2 {}
T {cascode, same unit as mn1} 80 250 0 0 0.2 0.2 {}
T {nine units, 20 ua to the pmos side} 80 340 0 0 0.2 0.2 {}
T {pmos reference, four 5 ua units at l 2u} 240 -330 0 0 0.2 0.2 {}
T {cascode, same unit as mp0} 240 -240 0 0 0.2 0.2 {}
T {5.2 kohm, 0.1 v sets the vsd of every pmos mirror
and leaves mn1c 0.15 v at ss_cold} 240 -140 0 0 0.2 0.2 {}
T {20 ua to the ota1 ib diode} 420 -80 0 0 0.2 0.2 {}
T {10 ua to the ota1 cm amplifier} 580 -40 0 0 0.2 0.2 {}
T {20 ua to the ota2 ib diode} 740 -80 0 0 0.2 0.2 {}
T {10 ua to the ota2 cm amplifier} 900 -40 0 0 0.2 0.2 {}
T {each output: mirror unit below,
cascode unit above, both at l 2u} 420 -400 0 0 0.2 0.2 {}
N -300 140 -80 140 {lab=IBIAS}
N -80 200 -80 215 {lab=NG}
N -80 215 -80 230 {lab=NG}
N -80 290 -80 320 {lab=NA}
N 60 290 60 320 {lab=NB}
N 220 -270 220 -240 {lab=PA}
N 220 -180 220 -165 {lab=PG}
N 220 -165 220 -150 {lab=PG}
N 400 -270 400 -240 {lab=A1}
N 400 -180 400 -130 {lab=IB1}
N 560 -270 560 -240 {lab=A2}
N 560 -180 560 -90 {lab=IBC1}
N 720 -270 720 -240 {lab=A3}
N 720 -180 720 -130 {lab=IB2}
N 880 -270 880 -240 {lab=A4}
N 880 -180 880 -90 {lab=IBC2}
C {iopin.sym} -300 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -350 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 140 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 400 -130 0 0 {name=p4 lab=IB1}
C {opin.sym} 560 -90 0 0 {name=p5 lab=IBC1}
C {opin.sym} 720 -130 0 0 {name=p6 lab=IB2}
C {opin.sym} 880 -90 0 0 {name=p7 lab=IBC2}
C {sg13g2_pr/rppd.sym} -80 170 0 0 {name=RN w=0.5e-6 l=14e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 260 0 0 {name=MN0C l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 260 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -80 260 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 350 0 0 {name=MN0 l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 350 0 0 {name=l3 lab=NG}
C {lab_pin.sym} -80 350 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -80 380 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -80 215 0 1 {name=l6 lab=NG}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 260 0 0 {name=MN1C l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 230 0 1 {name=l7 lab=PC}
C {lab_pin.sym} 20 260 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 60 260 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 350 0 0 {name=MN1 l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 60 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 380 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP0 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 220 -330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -210 0 0 {name=MP0C l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -210 0 0 {name=l16 lab=PC}
C {lab_pin.sym} 220 -210 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -165 0 0 {name=l18 lab=PG}
C {sg13g2_pr/rppd.sym} 220 -120 0 0 {name=RP w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 0 {name=l19 lab=PC}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=MPIB1 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -300 0 0 {name=l20 lab=PG}
C {lab_pin.sym} 400 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 400 -300 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -210 0 0 {name=MPIB1C l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -210 0 0 {name=l23 lab=PC}
C {lab_pin.sym} 400 -210 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=MPIBC1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 560 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 560 -300 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -210 0 0 {name=MPIBC1C l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l28 lab=PC}
C {lab_pin.sym} 560 -210 0 1 {name=l29 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPIB2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 720 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 720 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -210 0 0 {name=MPIB2C l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -210 0 0 {name=l33 lab=PC}
C {lab_pin.sym} 720 -210 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=MPIBC2 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -300 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 880 -330 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 880 -300 0 1 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -210 0 0 {name=MPIBC2C l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -210 0 0 {name=l38 lab=PC}
C {lab_pin.sym} 880 -210 0 1 {name=l39 lab=VDD}
