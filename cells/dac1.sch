v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=VREFP}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=VREFN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=OUTP}
C {opin.sym} -400 -250 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=GP0}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=GP1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=GP2}
C {ipin.sym} -400 -130 0 0 {name=p9 lab=GP3}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=GP4}
C {ipin.sym} -400 -70 0 0 {name=p11 lab=GP5}
C {ipin.sym} -400 -40 0 0 {name=p12 lab=GP6}
C {ipin.sym} -400 -10 0 0 {name=p13 lab=GN0}
C {ipin.sym} -400 20 0 0 {name=p14 lab=GN1}
C {ipin.sym} -400 50 0 0 {name=p15 lab=GN2}
C {ipin.sym} -400 80 0 0 {name=p16 lab=GN3}
C {ipin.sym} -400 110 0 0 {name=p17 lab=GN4}
C {ipin.sym} -400 140 0 0 {name=p18 lab=GN5}
C {ipin.sym} -400 170 0 0 {name=p19 lab=GN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPP0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=SP0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=GP0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VREFP}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=SP0}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=GP0}
C {lab_pin.sym} 20 190 0 1 {name=l6 lab=VREFN}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 360 0 0 {name=RP0a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 330 0 1 {name=l8 lab=SP0}
C {lab_pin.sym} 20 390 0 1 {name=l9 lab=RP0a}
T {10.5 kohm, four equal segments spread the body capacitance} 80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 520 0 0 {name=RP0b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 490 0 1 {name=l10 lab=RP0a}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=RP0b}
T {equal segment, same direction} 80 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 680 0 0 {name=RP0c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 650 0 1 {name=l12 lab=RP0b}
C {lab_pin.sym} 20 710 0 1 {name=l13 lab=RP0c}
T {equal segment, same direction} 80 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 840 0 0 {name=RP0d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l14 lab=RP0c}
C {lab_pin.sym} 20 870 0 1 {name=l15 lab=OUTP}
T {equal segment, same direction} 80 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPN0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=SN0}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=GN0}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=VREFP}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=MNN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l20 lab=SN0}
C {lab_pin.sym} 380 160 0 0 {name=l21 lab=GN0}
C {lab_pin.sym} 420 190 0 1 {name=l22 lab=VREFN}
C {lab_pin.sym} 420 160 0 1 {name=l23 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 360 0 0 {name=RN0a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 330 0 1 {name=l24 lab=SN0}
C {lab_pin.sym} 420 390 0 1 {name=l25 lab=RN0a}
T {10.5 kohm, four equal segments spread the body capacitance} 480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RN0b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 490 0 1 {name=l26 lab=RN0a}
C {lab_pin.sym} 420 550 0 1 {name=l27 lab=RN0b}
T {equal segment, same direction} 480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 680 0 0 {name=RN0c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 650 0 1 {name=l28 lab=RN0b}
C {lab_pin.sym} 420 710 0 1 {name=l29 lab=RN0c}
T {equal segment, same direction} 480 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 840 0 0 {name=RN0d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 810 0 1 {name=l30 lab=RN0c}
C {lab_pin.sym} 420 870 0 1 {name=l31 lab=OUTN}
T {equal segment, same direction} 480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l32 lab=SP1}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=GP1}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=VREFP}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MNP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l36 lab=SP1}
C {lab_pin.sym} 780 160 0 0 {name=l37 lab=GP1}
C {lab_pin.sym} 820 190 0 1 {name=l38 lab=VREFN}
C {lab_pin.sym} 820 160 0 1 {name=l39 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 360 0 0 {name=RP1a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 330 0 1 {name=l40 lab=SP1}
C {lab_pin.sym} 820 390 0 1 {name=l41 lab=RP1a}
T {10.5 kohm, four equal segments spread the body capacitance} 880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 520 0 0 {name=RP1b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 490 0 1 {name=l42 lab=RP1a}
C {lab_pin.sym} 820 550 0 1 {name=l43 lab=RP1b}
T {equal segment, same direction} 880 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 680 0 0 {name=RP1c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 650 0 1 {name=l44 lab=RP1b}
C {lab_pin.sym} 820 710 0 1 {name=l45 lab=RP1c}
T {equal segment, same direction} 880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 840 0 0 {name=RP1d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 810 0 1 {name=l46 lab=RP1c}
C {lab_pin.sym} 820 870 0 1 {name=l47 lab=OUTP}
T {equal segment, same direction} 880 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=SN1}
C {lab_pin.sym} 1180 0 0 0 {name=l49 lab=GN1}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 lab=VREFP}
C {lab_pin.sym} 1220 0 0 1 {name=l51 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MNN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l52 lab=SN1}
C {lab_pin.sym} 1180 160 0 0 {name=l53 lab=GN1}
C {lab_pin.sym} 1220 190 0 1 {name=l54 lab=VREFN}
C {lab_pin.sym} 1220 160 0 1 {name=l55 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 360 0 0 {name=RN1a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 330 0 1 {name=l56 lab=SN1}
C {lab_pin.sym} 1220 390 0 1 {name=l57 lab=RN1a}
T {10.5 kohm, four equal segments spread the body capacitance} 1280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 520 0 0 {name=RN1b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 490 0 1 {name=l58 lab=RN1a}
C {lab_pin.sym} 1220 550 0 1 {name=l59 lab=RN1b}
T {equal segment, same direction} 1280 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 680 0 0 {name=RN1c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 650 0 1 {name=l60 lab=RN1b}
C {lab_pin.sym} 1220 710 0 1 {name=l61 lab=RN1c}
T {equal segment, same direction} 1280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 840 0 0 {name=RN1d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 810 0 1 {name=l62 lab=RN1c}
C {lab_pin.sym} 1220 870 0 1 {name=l63 lab=OUTN}
T {equal segment, same direction} 1280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l64 lab=SP2}
C {lab_pin.sym} 1580 0 0 0 {name=l65 lab=GP2}
C {lab_pin.sym} 1620 -30 0 1 {name=l66 lab=VREFP}
C {lab_pin.sym} 1620 0 0 1 {name=l67 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MNP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l68 lab=SP2}
C {lab_pin.sym} 1580 160 0 0 {name=l69 lab=GP2}
C {lab_pin.sym} 1620 190 0 1 {name=l70 lab=VREFN}
C {lab_pin.sym} 1620 160 0 1 {name=l71 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 1660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 360 0 0 {name=RP2a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 330 0 1 {name=l72 lab=SP2}
C {lab_pin.sym} 1620 390 0 1 {name=l73 lab=RP2a}
T {10.5 kohm, four equal segments spread the body capacitance} 1680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 520 0 0 {name=RP2b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 490 0 1 {name=l74 lab=RP2a}
C {lab_pin.sym} 1620 550 0 1 {name=l75 lab=RP2b}
T {equal segment, same direction} 1680 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 680 0 0 {name=RP2c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 650 0 1 {name=l76 lab=RP2b}
C {lab_pin.sym} 1620 710 0 1 {name=l77 lab=RP2c}
T {equal segment, same direction} 1680 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 840 0 0 {name=RP2d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 810 0 1 {name=l78 lab=RP2c}
C {lab_pin.sym} 1620 870 0 1 {name=l79 lab=OUTP}
T {equal segment, same direction} 1680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l80 lab=SN2}
C {lab_pin.sym} 1980 0 0 0 {name=l81 lab=GN2}
C {lab_pin.sym} 2020 -30 0 1 {name=l82 lab=VREFP}
C {lab_pin.sym} 2020 0 0 1 {name=l83 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=MNN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l84 lab=SN2}
C {lab_pin.sym} 1980 160 0 0 {name=l85 lab=GN2}
C {lab_pin.sym} 2020 190 0 1 {name=l86 lab=VREFN}
C {lab_pin.sym} 2020 160 0 1 {name=l87 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 360 0 0 {name=RN2a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 330 0 1 {name=l88 lab=SN2}
C {lab_pin.sym} 2020 390 0 1 {name=l89 lab=RN2a}
T {10.5 kohm, four equal segments spread the body capacitance} 2080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 520 0 0 {name=RN2b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 490 0 1 {name=l90 lab=RN2a}
C {lab_pin.sym} 2020 550 0 1 {name=l91 lab=RN2b}
T {equal segment, same direction} 2080 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 680 0 0 {name=RN2c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 650 0 1 {name=l92 lab=RN2b}
C {lab_pin.sym} 2020 710 0 1 {name=l93 lab=RN2c}
T {equal segment, same direction} 2080 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 840 0 0 {name=RN2d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 810 0 1 {name=l94 lab=RN2c}
C {lab_pin.sym} 2020 870 0 1 {name=l95 lab=OUTN}
T {equal segment, same direction} 2080 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPP3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l96 lab=SP3}
C {lab_pin.sym} 2380 0 0 0 {name=l97 lab=GP3}
C {lab_pin.sym} 2420 -30 0 1 {name=l98 lab=VREFP}
C {lab_pin.sym} 2420 0 0 1 {name=l99 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MNP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 1 {name=l100 lab=SP3}
C {lab_pin.sym} 2380 160 0 0 {name=l101 lab=GP3}
C {lab_pin.sym} 2420 190 0 1 {name=l102 lab=VREFN}
C {lab_pin.sym} 2420 160 0 1 {name=l103 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 2460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 360 0 0 {name=RP3a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 330 0 1 {name=l104 lab=SP3}
C {lab_pin.sym} 2420 390 0 1 {name=l105 lab=RP3a}
T {10.5 kohm, four equal segments spread the body capacitance} 2480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 520 0 0 {name=RP3b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 490 0 1 {name=l106 lab=RP3a}
C {lab_pin.sym} 2420 550 0 1 {name=l107 lab=RP3b}
T {equal segment, same direction} 2480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 680 0 0 {name=RP3c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 650 0 1 {name=l108 lab=RP3b}
C {lab_pin.sym} 2420 710 0 1 {name=l109 lab=RP3c}
T {equal segment, same direction} 2480 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 840 0 0 {name=RP3d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 810 0 1 {name=l110 lab=RP3c}
C {lab_pin.sym} 2420 870 0 1 {name=l111 lab=OUTP}
T {equal segment, same direction} 2480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l112 lab=SN3}
C {lab_pin.sym} 2780 0 0 0 {name=l113 lab=GN3}
C {lab_pin.sym} 2820 -30 0 1 {name=l114 lab=VREFP}
C {lab_pin.sym} 2820 0 0 1 {name=l115 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=MNN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l116 lab=SN3}
C {lab_pin.sym} 2780 160 0 0 {name=l117 lab=GN3}
C {lab_pin.sym} 2820 190 0 1 {name=l118 lab=VREFN}
C {lab_pin.sym} 2820 160 0 1 {name=l119 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 360 0 0 {name=RN3a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 330 0 1 {name=l120 lab=SN3}
C {lab_pin.sym} 2820 390 0 1 {name=l121 lab=RN3a}
T {10.5 kohm, four equal segments spread the body capacitance} 2880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 520 0 0 {name=RN3b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 490 0 1 {name=l122 lab=RN3a}
C {lab_pin.sym} 2820 550 0 1 {name=l123 lab=RN3b}
T {equal segment, same direction} 2880 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 680 0 0 {name=RN3c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 650 0 1 {name=l124 lab=RN3b}
C {lab_pin.sym} 2820 710 0 1 {name=l125 lab=RN3c}
T {equal segment, same direction} 2880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 840 0 0 {name=RN3d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 810 0 1 {name=l126 lab=RN3c}
C {lab_pin.sym} 2820 870 0 1 {name=l127 lab=OUTN}
T {equal segment, same direction} 2880 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l128 lab=SP4}
C {lab_pin.sym} 3180 0 0 0 {name=l129 lab=GP4}
C {lab_pin.sym} 3220 -30 0 1 {name=l130 lab=VREFP}
C {lab_pin.sym} 3220 0 0 1 {name=l131 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 3260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 160 0 0 {name=MNP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l132 lab=SP4}
C {lab_pin.sym} 3180 160 0 0 {name=l133 lab=GP4}
C {lab_pin.sym} 3220 190 0 1 {name=l134 lab=VREFN}
C {lab_pin.sym} 3220 160 0 1 {name=l135 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 3260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 360 0 0 {name=RP4a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 330 0 1 {name=l136 lab=SP4}
C {lab_pin.sym} 3220 390 0 1 {name=l137 lab=RP4a}
T {10.5 kohm, four equal segments spread the body capacitance} 3280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 520 0 0 {name=RP4b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 490 0 1 {name=l138 lab=RP4a}
C {lab_pin.sym} 3220 550 0 1 {name=l139 lab=RP4b}
T {equal segment, same direction} 3280 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 680 0 0 {name=RP4c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 650 0 1 {name=l140 lab=RP4b}
C {lab_pin.sym} 3220 710 0 1 {name=l141 lab=RP4c}
T {equal segment, same direction} 3280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 840 0 0 {name=RP4d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 810 0 1 {name=l142 lab=RP4c}
C {lab_pin.sym} 3220 870 0 1 {name=l143 lab=OUTP}
T {equal segment, same direction} 3280 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l144 lab=SN4}
C {lab_pin.sym} 3580 0 0 0 {name=l145 lab=GN4}
C {lab_pin.sym} 3620 -30 0 1 {name=l146 lab=VREFP}
C {lab_pin.sym} 3620 0 0 1 {name=l147 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 3660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MNN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l148 lab=SN4}
C {lab_pin.sym} 3580 160 0 0 {name=l149 lab=GN4}
C {lab_pin.sym} 3620 190 0 1 {name=l150 lab=VREFN}
C {lab_pin.sym} 3620 160 0 1 {name=l151 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 3660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3620 360 0 0 {name=RN4a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 330 0 1 {name=l152 lab=SN4}
C {lab_pin.sym} 3620 390 0 1 {name=l153 lab=RN4a}
T {10.5 kohm, four equal segments spread the body capacitance} 3680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3620 520 0 0 {name=RN4b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 490 0 1 {name=l154 lab=RN4a}
C {lab_pin.sym} 3620 550 0 1 {name=l155 lab=RN4b}
T {equal segment, same direction} 3680 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3620 680 0 0 {name=RN4c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 650 0 1 {name=l156 lab=RN4b}
C {lab_pin.sym} 3620 710 0 1 {name=l157 lab=RN4c}
T {equal segment, same direction} 3680 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3620 840 0 0 {name=RN4d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 810 0 1 {name=l158 lab=RN4c}
C {lab_pin.sym} 3620 870 0 1 {name=l159 lab=OUTN}
T {equal segment, same direction} 3680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l160 lab=SP5}
C {lab_pin.sym} 3980 0 0 0 {name=l161 lab=GP5}
C {lab_pin.sym} 4020 -30 0 1 {name=l162 lab=VREFP}
C {lab_pin.sym} 4020 0 0 1 {name=l163 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 4060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=MNP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 130 0 1 {name=l164 lab=SP5}
C {lab_pin.sym} 3980 160 0 0 {name=l165 lab=GP5}
C {lab_pin.sym} 4020 190 0 1 {name=l166 lab=VREFN}
C {lab_pin.sym} 4020 160 0 1 {name=l167 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 4060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 360 0 0 {name=RP5a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 330 0 1 {name=l168 lab=SP5}
C {lab_pin.sym} 4020 390 0 1 {name=l169 lab=RP5a}
T {10.5 kohm, four equal segments spread the body capacitance} 4080 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 520 0 0 {name=RP5b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 490 0 1 {name=l170 lab=RP5a}
C {lab_pin.sym} 4020 550 0 1 {name=l171 lab=RP5b}
T {equal segment, same direction} 4080 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 680 0 0 {name=RP5c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 650 0 1 {name=l172 lab=RP5b}
C {lab_pin.sym} 4020 710 0 1 {name=l173 lab=RP5c}
T {equal segment, same direction} 4080 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 840 0 0 {name=RP5d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 810 0 1 {name=l174 lab=RP5c}
C {lab_pin.sym} 4020 870 0 1 {name=l175 lab=OUTP}
T {equal segment, same direction} 4080 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MPN5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 30 0 1 {name=l176 lab=SN5}
C {lab_pin.sym} 4380 0 0 0 {name=l177 lab=GN5}
C {lab_pin.sym} 4420 -30 0 1 {name=l178 lab=VREFP}
C {lab_pin.sym} 4420 0 0 1 {name=l179 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 4460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 160 0 0 {name=MNN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 130 0 1 {name=l180 lab=SN5}
C {lab_pin.sym} 4380 160 0 0 {name=l181 lab=GN5}
C {lab_pin.sym} 4420 190 0 1 {name=l182 lab=VREFN}
C {lab_pin.sym} 4420 160 0 1 {name=l183 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 4460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 360 0 0 {name=RN5a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 330 0 1 {name=l184 lab=SN5}
C {lab_pin.sym} 4420 390 0 1 {name=l185 lab=RN5a}
T {10.5 kohm, four equal segments spread the body capacitance} 4480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 520 0 0 {name=RN5b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 490 0 1 {name=l186 lab=RN5a}
C {lab_pin.sym} 4420 550 0 1 {name=l187 lab=RN5b}
T {equal segment, same direction} 4480 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 680 0 0 {name=RN5c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 650 0 1 {name=l188 lab=RN5b}
C {lab_pin.sym} 4420 710 0 1 {name=l189 lab=RN5c}
T {equal segment, same direction} 4480 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4420 840 0 0 {name=RN5d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 810 0 1 {name=l190 lab=RN5c}
C {lab_pin.sym} 4420 870 0 1 {name=l191 lab=OUTN}
T {equal segment, same direction} 4480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MPP6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 30 0 1 {name=l192 lab=SP6}
C {lab_pin.sym} 4780 0 0 0 {name=l193 lab=GP6}
C {lab_pin.sym} 4820 -30 0 1 {name=l194 lab=VREFP}
C {lab_pin.sym} 4820 0 0 1 {name=l195 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 4860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 160 0 0 {name=MNP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 130 0 1 {name=l196 lab=SP6}
C {lab_pin.sym} 4780 160 0 0 {name=l197 lab=GP6}
C {lab_pin.sym} 4820 190 0 1 {name=l198 lab=VREFN}
C {lab_pin.sym} 4820 160 0 1 {name=l199 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 4860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 360 0 0 {name=RP6a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4820 330 0 1 {name=l200 lab=SP6}
C {lab_pin.sym} 4820 390 0 1 {name=l201 lab=RP6a}
T {10.5 kohm, four equal segments spread the body capacitance} 4880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 520 0 0 {name=RP6b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4820 490 0 1 {name=l202 lab=RP6a}
C {lab_pin.sym} 4820 550 0 1 {name=l203 lab=RP6b}
T {equal segment, same direction} 4880 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 680 0 0 {name=RP6c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4820 650 0 1 {name=l204 lab=RP6b}
C {lab_pin.sym} 4820 710 0 1 {name=l205 lab=RP6c}
T {equal segment, same direction} 4880 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 840 0 0 {name=RP6d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4820 810 0 1 {name=l206 lab=RP6c}
C {lab_pin.sym} 4820 870 0 1 {name=l207 lab=OUTP}
T {equal segment, same direction} 4880 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=MPN6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 30 0 1 {name=l208 lab=SN6}
C {lab_pin.sym} 5180 0 0 0 {name=l209 lab=GN6}
C {lab_pin.sym} 5220 -30 0 1 {name=l210 lab=VREFP}
C {lab_pin.sym} 5220 0 0 1 {name=l211 lab=VDD}
T {w for 0.5 kohm at ss_cold with the body at vdd} 5260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 160 0 0 {name=MNN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 130 0 1 {name=l212 lab=SN6}
C {lab_pin.sym} 5180 160 0 0 {name=l213 lab=GN6}
C {lab_pin.sym} 5220 190 0 1 {name=l214 lab=VREFN}
C {lab_pin.sym} 5220 160 0 1 {name=l215 lab=VSS}
T {w for 0.6 kohm at ss_cold, 1.4 % of the unit} 5260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5220 360 0 0 {name=RN6a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 330 0 1 {name=l216 lab=SN6}
C {lab_pin.sym} 5220 390 0 1 {name=l217 lab=RN6a}
T {10.5 kohm, four equal segments spread the body capacitance} 5280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5220 520 0 0 {name=RN6b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 490 0 1 {name=l218 lab=RN6a}
C {lab_pin.sym} 5220 550 0 1 {name=l219 lab=RN6b}
T {equal segment, same direction} 5280 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5220 680 0 0 {name=RN6c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 650 0 1 {name=l220 lab=RN6b}
C {lab_pin.sym} 5220 710 0 1 {name=l221 lab=RN6c}
T {equal segment, same direction} 5280 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5220 840 0 0 {name=RN6d w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5220 810 0 1 {name=l222 lab=RN6c}
C {lab_pin.sym} 5220 870 0 1 {name=l223 lab=OUTN}
T {equal segment, same direction} 5280 830 0 0 0.2 0.2 {}
C {ipin.sym} -400 200 0 0 {name=p20 lab=INP}
C {ipin.sym} -400 230 0 0 {name=p21 lab=INN}
T {7.9 kohm in four strings of three dac segments, to track the dac units} 5620 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5620 360 0 0 {name=RIP0a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5620 330 0 1 {name=l224 lab=INP}
C {lab_pin.sym} 5620 390 0 1 {name=l225 lab=RIP0a}
C {sg13g2_pr/rppd.sym} 5620 520 0 0 {name=RIP0b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5620 490 0 1 {name=l226 lab=RIP0a}
C {lab_pin.sym} 5620 550 0 1 {name=l227 lab=RIP0b}
C {sg13g2_pr/rppd.sym} 5620 680 0 0 {name=RIP0c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5620 650 0 1 {name=l228 lab=RIP0b}
C {lab_pin.sym} 5620 710 0 1 {name=l229 lab=OUTP}
C {sg13g2_pr/rppd.sym} 5820 360 0 0 {name=RIP1a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 330 0 1 {name=l230 lab=INP}
C {lab_pin.sym} 5820 390 0 1 {name=l231 lab=RIP1a}
C {sg13g2_pr/rppd.sym} 5820 520 0 0 {name=RIP1b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 490 0 1 {name=l232 lab=RIP1a}
C {lab_pin.sym} 5820 550 0 1 {name=l233 lab=RIP1b}
C {sg13g2_pr/rppd.sym} 5820 680 0 0 {name=RIP1c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5820 650 0 1 {name=l234 lab=RIP1b}
C {lab_pin.sym} 5820 710 0 1 {name=l235 lab=OUTP}
C {sg13g2_pr/rppd.sym} 6020 360 0 0 {name=RIP2a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6020 330 0 1 {name=l236 lab=INP}
C {lab_pin.sym} 6020 390 0 1 {name=l237 lab=RIP2a}
C {sg13g2_pr/rppd.sym} 6020 520 0 0 {name=RIP2b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6020 490 0 1 {name=l238 lab=RIP2a}
C {lab_pin.sym} 6020 550 0 1 {name=l239 lab=RIP2b}
C {sg13g2_pr/rppd.sym} 6020 680 0 0 {name=RIP2c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6020 650 0 1 {name=l240 lab=RIP2b}
C {lab_pin.sym} 6020 710 0 1 {name=l241 lab=OUTP}
C {sg13g2_pr/rppd.sym} 6220 360 0 0 {name=RIP3a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6220 330 0 1 {name=l242 lab=INP}
C {lab_pin.sym} 6220 390 0 1 {name=l243 lab=RIP3a}
C {sg13g2_pr/rppd.sym} 6220 520 0 0 {name=RIP3b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6220 490 0 1 {name=l244 lab=RIP3a}
C {lab_pin.sym} 6220 550 0 1 {name=l245 lab=RIP3b}
C {sg13g2_pr/rppd.sym} 6220 680 0 0 {name=RIP3c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6220 650 0 1 {name=l246 lab=RIP3b}
C {lab_pin.sym} 6220 710 0 1 {name=l247 lab=OUTP}
C {sg13g2_pr/rppd.sym} 6620 360 0 0 {name=RIN0a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6620 330 0 1 {name=l248 lab=INN}
C {lab_pin.sym} 6620 390 0 1 {name=l249 lab=RIN0a}
C {sg13g2_pr/rppd.sym} 6620 520 0 0 {name=RIN0b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6620 490 0 1 {name=l250 lab=RIN0a}
C {lab_pin.sym} 6620 550 0 1 {name=l251 lab=RIN0b}
C {sg13g2_pr/rppd.sym} 6620 680 0 0 {name=RIN0c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6620 650 0 1 {name=l252 lab=RIN0b}
C {lab_pin.sym} 6620 710 0 1 {name=l253 lab=OUTN}
C {sg13g2_pr/rppd.sym} 6820 360 0 0 {name=RIN1a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6820 330 0 1 {name=l254 lab=INN}
C {lab_pin.sym} 6820 390 0 1 {name=l255 lab=RIN1a}
C {sg13g2_pr/rppd.sym} 6820 520 0 0 {name=RIN1b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6820 490 0 1 {name=l256 lab=RIN1a}
C {lab_pin.sym} 6820 550 0 1 {name=l257 lab=RIN1b}
C {sg13g2_pr/rppd.sym} 6820 680 0 0 {name=RIN1c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6820 650 0 1 {name=l258 lab=RIN1b}
C {lab_pin.sym} 6820 710 0 1 {name=l259 lab=OUTN}
C {sg13g2_pr/rppd.sym} 7020 360 0 0 {name=RIN2a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 330 0 1 {name=l260 lab=INN}
C {lab_pin.sym} 7020 390 0 1 {name=l261 lab=RIN2a}
C {sg13g2_pr/rppd.sym} 7020 520 0 0 {name=RIN2b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 490 0 1 {name=l262 lab=RIN2a}
C {lab_pin.sym} 7020 550 0 1 {name=l263 lab=RIN2b}
C {sg13g2_pr/rppd.sym} 7020 680 0 0 {name=RIN2c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7020 650 0 1 {name=l264 lab=RIN2b}
C {lab_pin.sym} 7020 710 0 1 {name=l265 lab=OUTN}
C {sg13g2_pr/rppd.sym} 7220 360 0 0 {name=RIN3a w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7220 330 0 1 {name=l266 lab=INN}
C {lab_pin.sym} 7220 390 0 1 {name=l267 lab=RIN3a}
C {sg13g2_pr/rppd.sym} 7220 520 0 0 {name=RIN3b w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7220 490 0 1 {name=l268 lab=RIN3a}
C {lab_pin.sym} 7220 550 0 1 {name=l269 lab=RIN3b}
C {sg13g2_pr/rppd.sym} 7220 680 0 0 {name=RIN3c w=1e-6 l=40.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7220 650 0 1 {name=l270 lab=RIN3b}
C {lab_pin.sym} 7220 710 0 1 {name=l271 lab=OUTN}
