v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -560 -140 0 0 0.3 0.3 {}
T {strongarm core} 340 -140 0 0 0.3 0.3 {}
T {kickback dummies} -40 800 0 0 0.3 0.3 {}
T {fixed inverters} 1360 -140 0 0 0.3 0.3 {}
T {nor sr latch} 1640 -140 0 0 0.3 0.3 {}
N -680 -80 1660 -80 {}
N -500 -80 -500 -30 {}
N -260 -80 -260 -30 {}
N 20 -80 20 -30 {}
N 200 -80 200 -30 {}
N 400 -80 400 -30 {}
N 800 -80 800 -30 {}
N 1000 -80 1000 -30 {}
N 1180 -80 1180 -30 {}
N 1440 -80 1440 -30 {}
N 1660 -80 1660 -30 {}
N -500 0 -500 -30 {}
N -260 0 -260 -30 {}
N 20 0 20 -30 {}
N 200 0 200 -30 {}
N 400 0 400 -30 {}
N 800 0 800 -30 {}
N 1000 0 1000 -30 {}
N 1180 0 1180 -30 {}
N 1440 0 1440 -30 {}
N 1660 0 1660 -30 {}
N -680 80 -540 80 {}
N -540 0 -540 160 {}
N -500 30 -500 130 {}
N -500 160 -500 190 {}
N -500 80 -300 80 {}
N -300 0 -300 160 {}
N -300 160 -300 300 {}
N -300 300 -300 460 {}
N -260 30 -260 130 {}
N -260 160 -260 190 {}
N -260 80 -200 80 {}
N -260 300 -260 270 {}
N -260 270 -260 240 {}
N -260 330 -260 430 {}
N -260 460 -260 490 {}
N -260 380 -200 380 {}
N 440 0 440 200 {}
N 760 0 760 200 {}
N 400 30 400 170 {}
N 800 30 800 170 {}
N 200 30 200 120 {}
N 1000 30 1000 100 {}
N 440 100 800 100 {}
N 800 100 1400 100 {}
N 200 120 400 120 {}
N 400 120 760 120 {}
N 760 120 1320 120 {}
N 1320 120 1320 460 {}
N 1320 460 1400 460 {}
N 20 30 20 290 {}
N 20 290 400 290 {}
N 400 230 400 340 {}
N 260 290 260 340 {}
N 1180 30 1180 290 {}
N 800 290 1180 290 {}
N 800 230 800 340 {}
N 940 290 940 340 {}
N 260 400 260 460 {}
N 400 400 400 460 {}
N 800 400 800 460 {}
N 940 400 940 460 {}
N 260 460 940 460 {}
N 600 460 600 510 {}
N 600 540 600 570 {}
N 300 370 300 820 {}
N 440 370 440 820 {}
N 760 370 760 820 {}
N 900 370 900 820 {}
N -680 640 440 640 {}
N -680 670 760 670 {}
N -680 700 900 700 {}
N -680 730 300 730 {}
N 260 770 260 790 {}
N 400 770 400 790 {}
N 800 770 800 790 {}
N 940 770 940 790 {}
N 260 770 1040 770 {}
N 260 850 260 870 {}
N 400 850 400 870 {}
N 800 850 800 870 {}
N 940 850 940 870 {}
N 260 870 1040 870 {}
N 1040 770 1040 870 {}
N 1400 0 1400 200 {}
N 1440 30 1440 170 {}
N 1440 200 1440 230 {}
N 1400 360 1400 560 {}
N 1440 360 1440 330 {}
N 1440 330 1440 300 {}
N 1440 390 1440 530 {}
N 1440 560 1440 590 {}
N 1440 100 1560 100 {}
N 1440 500 1560 500 {}
N 1560 0 1560 280 {}
N 1560 0 1620 0 {}
N 1560 280 1620 280 {}
N 1660 30 1660 90 {}
N 1660 150 1660 250 {}
N 1660 200 2340 200 {}
N 1820 200 1820 250 {}
N 1660 280 1660 310 {}
N 1820 280 1820 310 {}
N 1700 120 1940 120 {}
N 1740 120 1740 280 {}
N 1740 280 1780 280 {}
N 1940 120 1940 660 {}
N 1560 460 1560 740 {}
N 1560 460 1620 460 {}
N 1560 740 1620 740 {}
N 1660 460 1660 430 {}
N 1660 430 1660 400 {}
N 1660 490 1660 550 {}
N 1660 610 1660 710 {}
N 1660 660 2340 660 {}
N 1820 660 1820 710 {}
N 1660 740 1660 770 {}
N 1820 740 1820 770 {}
N 1700 580 2000 580 {}
N 1740 580 1740 740 {}
N 1740 740 1780 740 {}
N 2000 200 2000 580 {}
C {iopin.sym} -680 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -680 960 0 1 {name=p2 lab=VSS}
C {ipin.sym} -680 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -680 640 0 0 {name=p4 lab=INP}
C {ipin.sym} -680 670 0 0 {name=p5 lab=INN}
C {ipin.sym} -680 700 0 0 {name=p6 lab=REFP}
C {ipin.sym} -680 730 0 0 {name=p7 lab=REFN}
C {opin.sym} 2340 200 0 0 {name=p8 lab=OUTP}
C {opin.sym} 2340 660 0 0 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 0 0 0 {name=M30 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {light load on
the shared clock} -489 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 160 0 0 {name=M31 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 190 0 0 {name=l1 lab=VSS}
T {light load on
the shared clock} -489 202 0 0 0.2 0.2 {}
C {lab_wire.sym} -380 80 0 0 {name=l2 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 0 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast edge on tail
and precharge} -249 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 160 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 190 0 0 {name=l3 lab=VSS}
T {fast edge on tail
and precharge} -249 202 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 80 0 1 {name=l4 lab=CKL}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 300 0 0 {name=M34 l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 240 0 0 {name=l5 lab=VDD}
T {edge matches the dummy
release to the tail fall,
outer thresholds move
2 mV per 0.1u} -249 342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 460 0 0 {name=M35 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 490 0 0 {name=l6 lab=VSS}
T {edge matches the dummy
release to the tail fall} -249 502 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 380 0 1 {name=l7 lab=CKD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=CKL}
T {precharge
in reset} 31 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l9 lab=CKL}
T {precharge
in reset} 211 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 1 {name=M7 l=0.15u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration
at ss_cold} 389 42 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M8 l=0.15u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration
at ss_cold} 811 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 1 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 0 0 1 {name=l10 lab=CKL}
T {precharge
in reset} 989 42 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 1 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l11 lab=CKL}
T {precharge
in reset} 1169 42 0 1 0.2 0.2 {}
C {lab_pin.sym} 200 120 0 0 {name=l12 lab=SN}
C {lab_wire.sym} 1360 100 0 0 {name=l13 lab=SP}
C {lab_wire.sym} 1380 460 0 0 {name=l14 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 1 {name=M5 l=0.4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l15 lab=VSS}
T {twice the area against
latch offset, 8u misses
1 ns at ss_cold} 389 242 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M6 l=0.4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 200 0 1 {name=l16 lab=VSS}
T {twice the area against
latch offset, 8u misses
1 ns at ss_cold} 811 242 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 1180 290 0 1 {name=l18 lab=DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 370 0 1 {name=M1 l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l19 lab=VSS}
T {area for offset, width
for gain over the latch,
gate charge cancelled
by dummies} 450 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 370 0 1 {name=M2 l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l20 lab=VSS}
T {matches the
signal pair} 249 412 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 370 0 0 {name=M3 l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l21 lab=VSS}
T {area for offset, width
for gain over the latch,
gate charge cancelled
by dummies} 750 380 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 370 0 0 {name=M4 l=0.6u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 370 0 1 {name=l22 lab=VSS}
T {matches the
signal pair} 951 412 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 460 0 0 {name=l23 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 540 0 0 {name=M0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 540 0 0 {name=l24 lab=CKL}
C {lab_pin.sym} 600 570 0 0 {name=l25 lab=VSS}
T {strong tail for
1 ns at ss_cold} 611 582 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 820 0 1 {name=M27 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 820 0 0 {name=l26 lab=VSS}
T {returns the gate
charge drawn at
evaluation, width for
tap settling at reset} 230 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 820 0 1 {name=M26 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 820 0 0 {name=l27 lab=VSS}
T {returns the gate
charge drawn at
evaluation, width for
tap settling at reset} 370 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 820 0 0 {name=M28 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 820 0 1 {name=l28 lab=VSS}
T {returns the gate
charge drawn at
evaluation, width for
tap settling at reset} 750 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 820 0 0 {name=M29 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 820 0 1 {name=l29 lab=VSS}
T {returns the gate
charge drawn at
evaluation, width for
tap settling at reset} 890 885 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 770 0 1 {name=l30 lab=CKD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small fixed
load on sp} 1451 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 200 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 230 0 0 {name=l31 lab=VSS}
T {small fixed
load on sp} 1451 242 0 0 0.2 0.2 {}
C {lab_wire.sym} 1540 100 0 0 {name=l32 lab=RP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 360 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 300 0 0 {name=l33 lab=VDD}
T {small fixed
load on sn} 1451 402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 560 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 590 0 0 {name=l34 lab=VSS}
T {small fixed
load on sn} 1451 602 0 0 0.2 0.2 {}
C {lab_wire.sym} 1540 500 0 0 {name=l35 lab=RN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair
pulls outp up
at ss_cold} 1671 42 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 60 0 0 {name=l36 lab=YP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 120 0 1 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 120 0 0 {name=l37 lab=VDD}
T {series pair
pulls outp up
at ss_cold} 1649 165 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 280 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 310 0 0 {name=l38 lab=VSS}
T {clears outp} 1671 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 0 {name=l39 lab=VSS}
T {holds through
reset} 1831 322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 460 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l40 lab=VDD}
T {series pair
pulls outn up
at ss_cold} 1671 502 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 520 0 0 {name=l41 lab=YN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 1 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 580 0 0 {name=l42 lab=VDD}
T {series pair
pulls outn up
at ss_cold} 1649 625 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 740 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=l43 lab=VSS}
T {clears outn} 1671 782 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 740 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l44 lab=VSS}
T {holds through
reset} 1831 782 0 0 0.2 0.2 {}
