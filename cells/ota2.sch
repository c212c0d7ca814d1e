v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn by tools/schematics/ota.py from ota.json, so edit there and draw again} -300 -460 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=VCM}
C {opin.sym} -300 -190 0 0 {name=p8 lab=CMO}
C {ipin.sym} -300 -160 0 0 {name=p9 lab=CMC}
C {ipin.sym} -300 -130 0 0 {name=p10 lab=IB}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=IBC}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ib diode, two 10 ua units at l 2u for ro} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M0 l=2u w=10u ng=2 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {tail 250 ua, 25 units of the ib diode} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1P l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=S1P}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {small pair keeps the virtual-ground pole clear of the 220 mhz ugf} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1N l=0.3u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=S1N}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {small pair keeps the virtual-ground pole clear of the 220 mhz ugf} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3P l=0.2u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=S1P}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=CMC}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {load, 2.5 units per cm diode unit, l 0.2u for gain} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3N l=0.2u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=S1N}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=CMC}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {load, 2.5 units per cm diode unit, l 0.2u for gain} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M5P l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=S1P}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
T {gm 7 ms for the dac2 step through rz} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=M5N l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=S1N}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VDD}
T {gm 7 ms for the dac2 step through rz} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=M6P l=2u w=10u ng=2 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VSS}
T {sink 520 ua, 44 units of the ib diode, spare for 90 ua dac2 steps} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=M6N l=2u w=10u ng=2 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
T {sink 520 ua, 44 units of the ib diode, spare for 90 ua dac2 steps} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=RZP w=2e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1200 290 0 1 {name=l42 lab=ZP}
T {1.6 kohm, its zero buys the phase lost to rz and the virtual-ground cap} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 260 0 0 {name=RZN w=2e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1500 290 0 1 {name=l44 lab=ZN}
T {1.6 kohm, its zero buys the phase lost to rz and the virtual-ground cap} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CCP model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l45 lab=ZP}
C {lab_pin.sym} 0 550 0 1 {name=l46 lab=S1P}
T {0.34 pf for 220 mhz loop ugf behind the rz feedback} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=CCN model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 490 0 1 {name=l47 lab=ZN}
C {lab_pin.sym} 300 550 0 1 {name=l48 lab=S1N}
T {0.34 pf for 220 mhz loop ugf behind the rz feedback} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 520 0 0 {name=RSP w=0.5e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 600 550 0 1 {name=l50 lab=CMS}
T {50 kohm sense, light load on the outputs} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=RSN w=0.5e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 1 {name=l51 lab=OUTN}
C {lab_pin.sym} 900 550 0 1 {name=l52 lab=CMS}
T {50 kohm sense, light load on the outputs} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CSP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 1200 550 0 1 {name=l54 lab=CMS}
T {150 ff across rs for cm loop phase} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CSN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 1500 550 0 1 {name=l56 lab=CMS}
T {150 ff across rs for cm loop phase} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MBC l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=IBC}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=IBC}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=VSS}
T {ibc diode, 10 ua} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MCT l=2u w=10u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l61 lab=CTAIL}
C {lab_pin.sym} 280 780 0 0 {name=l62 lab=IBC}
C {lab_pin.sym} 320 810 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l64 lab=VSS}
T {cm amplifier tail 100 ua} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MC1 l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l65 lab=CMO}
C {lab_pin.sym} 580 780 0 0 {name=l66 lab=CMS}
C {lab_pin.sym} 620 810 0 1 {name=l67 lab=CTAIL}
C {lab_pin.sym} 620 780 0 1 {name=l68 lab=VSS}
T {cm pair, narrow to hold the cm ugf near 310 mhz} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MC2 l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l69 lab=CREF}
C {lab_pin.sym} 880 780 0 0 {name=l70 lab=VCM}
C {lab_pin.sym} 920 810 0 1 {name=l71 lab=CTAIL}
C {lab_pin.sym} 920 780 0 1 {name=l72 lab=VSS}
T {cm pair, narrow to hold the cm ugf near 310 mhz} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MC3 l=0.2u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l73 lab=CMO}
C {lab_pin.sym} 1180 780 0 0 {name=l74 lab=CMO}
C {lab_pin.sym} 1220 750 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l76 lab=VDD}
T {cm diode, 50 ua sets the load gates} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MC4 l=0.2u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l77 lab=CREF}
C {lab_pin.sym} 1480 780 0 0 {name=l78 lab=CREF}
C {lab_pin.sym} 1520 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1520 780 0 1 {name=l80 lab=VDD}
T {cm diode, 50 ua sets the load gates} 1440 830 0 0 0.2 0.2 {}
