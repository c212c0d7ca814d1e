v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=TOP}
C {iopin.sym} -400 -310 0 0 {name=p3 lab=VG}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=T0}
C {ipin.sym} -400 -250 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 -220 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 -190 0 0 {name=p7 lab=T3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=33.829e-6 l=33.829e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=VG}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=TOP}
T {1722 ff, 0.82 cnom, bottom plate on the output side} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CU0 model=cap_cmim w=6.428e-6 l=6.428e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l2 lab=N0}
C {lab_pin.sym} 400 30 0 1 {name=l3 lab=TOP}
T {63 ff, 1 lsb of 0.03 cnom} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=MS0 l=0.35u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l4 lab=VG}
C {lab_pin.sym} 360 160 0 0 {name=l5 lab=ON0}
C {lab_pin.sym} 400 190 0 1 {name=l6 lab=N0}
C {lab_pin.sym} 400 160 0 1 {name=l7 lab=VSS}
T {wider than binary, a narrow channel has a higher vth} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 320 0 0 {name=MTN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l8 lab=TOP}
C {lab_pin.sym} 360 320 0 0 {name=l9 lab=OFF0}
C {lab_pin.sym} 400 350 0 1 {name=l10 lab=N0}
C {lab_pin.sym} 400 320 0 1 {name=l11 lab=VSS}
T {holds the floating plate at top when off} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 480 0 0 {name=MTP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 510 0 1 {name=l12 lab=N0}
C {lab_pin.sym} 360 480 0 0 {name=l13 lab=ON0}
C {lab_pin.sym} 400 450 0 1 {name=l14 lab=TOP}
C {lab_pin.sym} 400 480 0 1 {name=l15 lab=VDD}
T {minimum, static} 440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 640 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=l16 lab=OFF0}
C {lab_pin.sym} 360 640 0 0 {name=l17 lab=T0}
C {lab_pin.sym} 400 610 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 400 640 0 1 {name=l19 lab=VDD}
T {minimum, static bit} 440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 800 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l20 lab=OFF0}
C {lab_pin.sym} 360 800 0 0 {name=l21 lab=T0}
C {lab_pin.sym} 400 830 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 400 800 0 1 {name=l23 lab=VSS}
T {minimum, static bit} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 960 0 0 {name=MBP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 990 0 1 {name=l24 lab=ON0}
C {lab_pin.sym} 360 960 0 0 {name=l25 lab=OFF0}
C {lab_pin.sym} 400 930 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 400 960 0 1 {name=l27 lab=VDD}
T {switch gate from the rail, not from the pin} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1120 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1090 0 1 {name=l28 lab=ON0}
C {lab_pin.sym} 360 1120 0 0 {name=l29 lab=OFF0}
C {lab_pin.sym} 400 1150 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 400 1120 0 1 {name=l31 lab=VSS}
T {minimum, static bit} 440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CU1 model=cap_cmim w=9.112e-6 l=9.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l32 lab=N1}
C {lab_pin.sym} 1000 30 0 1 {name=l33 lab=TOP}
T {126 ff, 2 lsb of 0.03 cnom} 1060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 160 0 0 {name=MS1 l=0.35u w=28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 130 0 1 {name=l34 lab=VG}
C {lab_pin.sym} 960 160 0 0 {name=l35 lab=ON1}
C {lab_pin.sym} 1000 190 0 1 {name=l36 lab=N1}
C {lab_pin.sym} 1000 160 0 1 {name=l37 lab=VSS}
T {wider than binary, a narrow channel has a higher vth} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l38 lab=TOP}
C {lab_pin.sym} 960 320 0 0 {name=l39 lab=OFF1}
C {lab_pin.sym} 1000 350 0 1 {name=l40 lab=N1}
C {lab_pin.sym} 1000 320 0 1 {name=l41 lab=VSS}
T {holds the floating plate at top when off} 1040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 480 0 0 {name=MTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 1 {name=l42 lab=N1}
C {lab_pin.sym} 960 480 0 0 {name=l43 lab=ON1}
C {lab_pin.sym} 1000 450 0 1 {name=l44 lab=TOP}
C {lab_pin.sym} 1000 480 0 1 {name=l45 lab=VDD}
T {minimum, static} 1040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 640 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l46 lab=OFF1}
C {lab_pin.sym} 960 640 0 0 {name=l47 lab=T1}
C {lab_pin.sym} 1000 610 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1000 640 0 1 {name=l49 lab=VDD}
T {minimum, static bit} 1040 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l50 lab=OFF1}
C {lab_pin.sym} 960 800 0 0 {name=l51 lab=T1}
C {lab_pin.sym} 1000 830 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1000 800 0 1 {name=l53 lab=VSS}
T {minimum, static bit} 1040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 960 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 990 0 1 {name=l54 lab=ON1}
C {lab_pin.sym} 960 960 0 0 {name=l55 lab=OFF1}
C {lab_pin.sym} 1000 930 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1000 960 0 1 {name=l57 lab=VDD}
T {switch gate from the rail, not from the pin} 1040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1120 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1090 0 1 {name=l58 lab=ON1}
C {lab_pin.sym} 960 1120 0 0 {name=l59 lab=OFF1}
C {lab_pin.sym} 1000 1150 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1000 1120 0 1 {name=l61 lab=VSS}
T {minimum, static bit} 1040 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CU2 model=cap_cmim w=12.908e-6 l=12.908e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l62 lab=N2}
C {lab_pin.sym} 1600 30 0 1 {name=l63 lab=TOP}
T {252 ff, 4 lsb of 0.03 cnom} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 160 0 0 {name=MS2 l=0.35u w=52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 130 0 1 {name=l64 lab=VG}
C {lab_pin.sym} 1560 160 0 0 {name=l65 lab=ON2}
C {lab_pin.sym} 1600 190 0 1 {name=l66 lab=N2}
C {lab_pin.sym} 1600 160 0 1 {name=l67 lab=VSS}
T {one finger, a narrow channel has a higher vth} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 320 0 0 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 290 0 1 {name=l68 lab=TOP}
C {lab_pin.sym} 1560 320 0 0 {name=l69 lab=OFF2}
C {lab_pin.sym} 1600 350 0 1 {name=l70 lab=N2}
C {lab_pin.sym} 1600 320 0 1 {name=l71 lab=VSS}
T {holds the floating plate at top when off} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 480 0 0 {name=MTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 510 0 1 {name=l72 lab=N2}
C {lab_pin.sym} 1560 480 0 0 {name=l73 lab=ON2}
C {lab_pin.sym} 1600 450 0 1 {name=l74 lab=TOP}
C {lab_pin.sym} 1600 480 0 1 {name=l75 lab=VDD}
T {minimum, static} 1640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 640 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l76 lab=OFF2}
C {lab_pin.sym} 1560 640 0 0 {name=l77 lab=T2}
C {lab_pin.sym} 1600 610 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1600 640 0 1 {name=l79 lab=VDD}
T {minimum, static bit} 1640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 800 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l80 lab=OFF2}
C {lab_pin.sym} 1560 800 0 0 {name=l81 lab=T2}
C {lab_pin.sym} 1600 830 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1600 800 0 1 {name=l83 lab=VSS}
T {minimum, static bit} 1640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 960 0 0 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 990 0 1 {name=l84 lab=ON2}
C {lab_pin.sym} 1560 960 0 0 {name=l85 lab=OFF2}
C {lab_pin.sym} 1600 930 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1600 960 0 1 {name=l87 lab=VDD}
T {switch gate from the rail, not from the pin} 1640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1120 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1090 0 1 {name=l88 lab=ON2}
C {lab_pin.sym} 1560 1120 0 0 {name=l89 lab=OFF2}
C {lab_pin.sym} 1600 1150 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1600 1120 0 1 {name=l91 lab=VSS}
T {minimum, static bit} 1640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CU3 model=cap_cmim w=18.277e-6 l=18.277e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l92 lab=N3}
C {lab_pin.sym} 2200 30 0 1 {name=l93 lab=TOP}
T {504 ff, 8 lsb of 0.03 cnom} 2260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 160 0 0 {name=MS3 l=0.35u w=96u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 130 0 1 {name=l94 lab=VG}
C {lab_pin.sym} 2160 160 0 0 {name=l95 lab=ON3}
C {lab_pin.sym} 2200 190 0 1 {name=l96 lab=N3}
C {lab_pin.sym} 2200 160 0 1 {name=l97 lab=VSS}
T {l 0.35u clears the short-channel vth rise, zero near 2 ghz at ss_cold} 2240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 320 0 0 {name=MTN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 290 0 1 {name=l98 lab=TOP}
C {lab_pin.sym} 2160 320 0 0 {name=l99 lab=OFF3}
C {lab_pin.sym} 2200 350 0 1 {name=l100 lab=N3}
C {lab_pin.sym} 2200 320 0 1 {name=l101 lab=VSS}
T {holds the floating plate at top when off} 2240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 480 0 0 {name=MTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 510 0 1 {name=l102 lab=N3}
C {lab_pin.sym} 2160 480 0 0 {name=l103 lab=ON3}
C {lab_pin.sym} 2200 450 0 1 {name=l104 lab=TOP}
C {lab_pin.sym} 2200 480 0 1 {name=l105 lab=VDD}
T {minimum, static} 2240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 640 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 670 0 1 {name=l106 lab=OFF3}
C {lab_pin.sym} 2160 640 0 0 {name=l107 lab=T3}
C {lab_pin.sym} 2200 610 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 2200 640 0 1 {name=l109 lab=VDD}
T {minimum, static bit} 2240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 800 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 770 0 1 {name=l110 lab=OFF3}
C {lab_pin.sym} 2160 800 0 0 {name=l111 lab=T3}
C {lab_pin.sym} 2200 830 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2200 800 0 1 {name=l113 lab=VSS}
T {minimum, static bit} 2240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 960 0 0 {name=MBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 990 0 1 {name=l114 lab=ON3}
C {lab_pin.sym} 2160 960 0 0 {name=l115 lab=OFF3}
C {lab_pin.sym} 2200 930 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 2200 960 0 1 {name=l117 lab=VDD}
T {switch gate from the rail, not from the pin} 2240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1120 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 1090 0 1 {name=l118 lab=ON3}
C {lab_pin.sym} 2160 1120 0 0 {name=l119 lab=OFF3}
C {lab_pin.sym} 2200 1150 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2200 1120 0 1 {name=l121 lab=VSS}
T {minimum, static bit} 2240 1110 0 0 0.2 0.2 {}
