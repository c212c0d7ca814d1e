v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=INN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=REFP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=REFN}
C {opin.sym} -400 -260 0 1 {name=p8 lab=OUTP}
C {opin.sym} -400 -240 0 1 {name=p9 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 280 700 0 1 {name=l2 lab=CKL}
C {lab_pin.sym} 320 730 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 320 700 0 0 {name=l4 lab=VSS}
T {strong tail for 1 ns at ss_cold} 300 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=M1 l=0.6u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 520 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 80 550 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 120 580 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 120 550 0 0 {name=l8 lab=VSS}
T {area for offset, gate charge cancelled by dummies} 100 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 550 0 0 {name=M2 l=0.6u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 520 0 0 {name=l9 lab=DN}
C {lab_pin.sym} 230 550 0 1 {name=l10 lab=REFN}
C {lab_pin.sym} 270 580 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 270 550 0 0 {name=l12 lab=VSS}
T {matches the signal pair} 250 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M3 l=0.6u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 0 {name=l13 lab=DP}
C {lab_pin.sym} 380 550 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 420 580 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 420 550 0 0 {name=l16 lab=VSS}
T {area for offset, gate charge cancelled by dummies} 400 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 550 0 0 {name=M4 l=0.6u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 520 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 530 550 0 1 {name=l18 lab=REFP}
C {lab_pin.sym} 570 580 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 570 550 0 0 {name=l20 lab=VSS}
T {matches the signal pair} 550 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=M5 l=0.4u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 0 {name=l21 lab=SN}
C {lab_pin.sym} 130 400 0 1 {name=l22 lab=SP}
C {lab_pin.sym} 170 430 0 0 {name=l23 lab=DN}
C {lab_pin.sym} 170 400 0 0 {name=l24 lab=VSS}
T {area against latch offset} 150 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M6 l=0.4u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 430 400 0 1 {name=l26 lab=SN}
C {lab_pin.sym} 470 430 0 0 {name=l27 lab=DP}
C {lab_pin.sym} 470 400 0 0 {name=l28 lab=VSS}
T {area against latch offset} 450 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 250 0 0 {name=M7 l=0.15u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 280 0 0 {name=l29 lab=SN}
C {lab_pin.sym} 130 250 0 1 {name=l30 lab=SP}
C {lab_pin.sym} 170 220 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 170 250 0 0 {name=l32 lab=VDD}
T {regeneration at ss_cold} 150 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 250 0 0 {name=M8 l=0.15u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 280 0 0 {name=l33 lab=SP}
C {lab_pin.sym} 430 250 0 1 {name=l34 lab=SN}
C {lab_pin.sym} 470 220 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 470 250 0 0 {name=l36 lab=VDD}
T {regeneration at ss_cold} 450 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l37 lab=SN}
C {lab_pin.sym} -20 250 0 1 {name=l38 lab=CKL}
C {lab_pin.sym} 20 220 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l40 lab=VDD}
T {precharge in reset} 0 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 580 250 0 1 {name=l42 lab=CKL}
C {lab_pin.sym} 620 220 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 620 250 0 0 {name=l44 lab=VDD}
T {precharge in reset} 600 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=DN}
C {lab_pin.sym} -20 400 0 1 {name=l46 lab=CKL}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=VDD}
T {precharge in reset} 0 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l49 lab=DP}
C {lab_pin.sym} 580 400 0 1 {name=l50 lab=CKL}
C {lab_pin.sym} 620 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=VDD}
T {precharge in reset} 600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l53 lab=RN}
C {lab_pin.sym} 880 250 0 1 {name=l54 lab=SN}
C {lab_pin.sym} 920 220 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 920 250 0 0 {name=l56 lab=VDD}
T {small fixed load on sn} 900 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=RN}
C {lab_pin.sym} 880 400 0 1 {name=l58 lab=SN}
C {lab_pin.sym} 920 430 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=VSS}
T {small fixed load on sn} 900 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 280 0 0 {name=l61 lab=RP}
C {lab_pin.sym} 1030 250 0 1 {name=l62 lab=SP}
C {lab_pin.sym} 1070 220 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1070 250 0 0 {name=l64 lab=VDD}
T {small fixed load on sp} 1050 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 400 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 0 {name=l65 lab=RP}
C {lab_pin.sym} 1030 400 0 1 {name=l66 lab=SP}
C {lab_pin.sym} 1070 430 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1070 400 0 0 {name=l68 lab=VSS}
T {small fixed load on sp} 1050 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 150 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 180 0 0 {name=l69 lab=YP}
C {lab_pin.sym} 1230 150 0 1 {name=l70 lab=RP}
C {lab_pin.sym} 1270 120 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1270 150 0 0 {name=l72 lab=VDD}
T {series pair pulls outp up at ss_cold} 1250 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 280 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} 1230 250 0 1 {name=l74 lab=OUTN}
C {lab_pin.sym} 1270 220 0 0 {name=l75 lab=YP}
C {lab_pin.sym} 1270 250 0 0 {name=l76 lab=VDD}
T {series pair pulls outp up at ss_cold} 1250 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 1230 400 0 1 {name=l78 lab=RP}
C {lab_pin.sym} 1270 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1270 400 0 0 {name=l80 lab=VSS}
T {clears outp} 1250 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 1380 400 0 1 {name=l82 lab=OUTN}
C {lab_pin.sym} 1420 430 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l84 lab=VSS}
T {holds through reset} 1400 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=M21 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 180 0 0 {name=l85 lab=YN}
C {lab_pin.sym} 1580 150 0 1 {name=l86 lab=RN}
C {lab_pin.sym} 1620 120 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1620 150 0 0 {name=l88 lab=VDD}
T {series pair pulls outn up at ss_cold} 1600 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 1580 250 0 1 {name=l90 lab=OUTP}
C {lab_pin.sym} 1620 220 0 0 {name=l91 lab=YN}
C {lab_pin.sym} 1620 250 0 0 {name=l92 lab=VDD}
T {series pair pulls outn up at ss_cold} 1600 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 1580 400 0 1 {name=l94 lab=RN}
C {lab_pin.sym} 1620 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=VSS}
T {clears outn} 1600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 370 0 0 {name=l97 lab=OUTN}
C {lab_pin.sym} 1730 400 0 1 {name=l98 lab=OUTP}
C {lab_pin.sym} 1770 430 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1770 400 0 0 {name=l100 lab=VSS}
T {holds through reset} 1750 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M26 l=0.5u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l101 lab=CKD}
C {lab_pin.sym} 80 1000 0 1 {name=l102 lab=INP}
C {lab_pin.sym} 120 1030 0 0 {name=l103 lab=CKD}
C {lab_pin.sym} 120 1000 0 0 {name=l104 lab=VSS}
T {returns the gate charge drawn at evaluation} 100 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1000 0 0 {name=M27 l=0.5u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l105 lab=CKD}
C {lab_pin.sym} 230 1000 0 1 {name=l106 lab=REFN}
C {lab_pin.sym} 270 1030 0 0 {name=l107 lab=CKD}
C {lab_pin.sym} 270 1000 0 0 {name=l108 lab=VSS}
T {returns the gate charge drawn at evaluation} 250 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M28 l=0.5u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l109 lab=CKD}
C {lab_pin.sym} 380 1000 0 1 {name=l110 lab=INN}
C {lab_pin.sym} 420 1030 0 0 {name=l111 lab=CKD}
C {lab_pin.sym} 420 1000 0 0 {name=l112 lab=VSS}
T {returns the gate charge drawn at evaluation} 400 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1000 0 0 {name=M29 l=0.5u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 970 0 0 {name=l113 lab=CKD}
C {lab_pin.sym} 530 1000 0 1 {name=l114 lab=REFP}
C {lab_pin.sym} 570 1030 0 0 {name=l115 lab=CKD}
C {lab_pin.sym} 570 1000 0 0 {name=l116 lab=VSS}
T {returns the gate charge drawn at evaluation} 550 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M30 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l117 lab=CKB}
C {lab_pin.sym} 780 700 0 1 {name=l118 lab=CLK}
C {lab_pin.sym} 820 670 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 820 700 0 0 {name=l120 lab=VDD}
T {light load on the shared clock} 800 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M31 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 0 {name=l121 lab=CKB}
C {lab_pin.sym} 780 850 0 1 {name=l122 lab=CLK}
C {lab_pin.sym} 820 880 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 820 850 0 0 {name=l124 lab=VSS}
T {light load on the shared clock} 800 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l125 lab=CKL}
C {lab_pin.sym} 980 700 0 1 {name=l126 lab=CKB}
C {lab_pin.sym} 1020 670 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1020 700 0 0 {name=l128 lab=VDD}
T {fast edge on tail and precharge} 1000 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=l129 lab=CKL}
C {lab_pin.sym} 980 850 0 1 {name=l130 lab=CKB}
C {lab_pin.sym} 1020 880 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l132 lab=VSS}
T {fast edge on tail and precharge} 1000 895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M34 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l133 lab=CKD}
C {lab_pin.sym} 1180 700 0 1 {name=l134 lab=CKB}
C {lab_pin.sym} 1220 670 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1220 700 0 0 {name=l136 lab=VDD}
T {edge matches the dummy release to the tail fall} 1200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M35 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 0 {name=l137 lab=CKD}
C {lab_pin.sym} 1180 850 0 1 {name=l138 lab=CKB}
C {lab_pin.sym} 1220 880 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1220 850 0 0 {name=l140 lab=VSS}
T {edge matches the dummy release to the tail fall} 1200 895 0 0 0.2 0.2 {}
