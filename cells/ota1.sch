v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode feedback} -300 170 0 0 0.3 0.3 {}
T {load, 2.5 units per cm diode unit, l 0.2u for gain} 190 -500 0 0 0.2 0.2 {}
T {gm 6.8 ms for the second pole,
low overdrive for 0.85 v out
at ss_cold} -270 -395 0 0 0.2 0.2 {}
T {0.9 kohm, above 1/gm5 so the zero leads
near 650 mhz} -270 -300 0 0 0.2 0.2 {}
T {0.38 pf with gm1 sets the 650 mhz loop ugf} -270 -200 0 0 0.2 0.2 {}
T {weak inversion, l 0.3u has the lowest vth
and leaves the tail 0.1 v} 310 -35 0 0 0.2 0.2 {}
T {sink 480 ua, 40 units of the ib diode} -270 50 0 0 0.2 0.2 {}
T {ib diode, two 10 ua
units at l 2u for ro} 60 105 0 0 0.2 0.2 {}
T {tail 250 ua, 25 units
of the ib diode} 320 105 0 0 0.2 0.2 {}
T {50 kohm sense, light load on the outputs} -270 300 0 0 0.2 0.2 {}
T {150 ff across rs for cm loop phase} 40 300 0 0 0.2 0.2 {}
T {cm diode, 50 ua sets the load gates} 520 380 0 0 0.2 0.2 {}
T {cm pair, narrow to hold the cm ugf near 240 mhz} 320 580 0 0 0.2 0.2 {}
T {ibc diode, 10 ua} 20 650 0 0 0.2 0.2 {}
T {cm amplifier tail 100 ua,
l 0.5u for 50 mv vds margin
at ss_hot} 370 650 0 0 0.2 0.2 {}
N 0 -520 180 -520 {lab=VDD}
N 180 -520 420 -520 {lab=VDD}
N 420 -520 600 -520 {lab=VDD}
N 0 -520 0 -390 {lab=VDD}
N 0 -390 0 -360 {lab=VDD}
N 180 -520 180 -470 {lab=VDD}
N 180 -470 180 -440 {lab=VDD}
N 420 -520 420 -470 {lab=VDD}
N 420 -470 420 -440 {lab=VDD}
N 600 -520 600 -390 {lab=VDD}
N 600 -390 600 -360 {lab=VDD}
N 220 -440 380 -440 {lab=CMC}
N 180 -410 180 -360 {lab=S1P}
N 180 -360 180 -160 {lab=S1P}
N 180 -160 180 -130 {lab=S1P}
N 40 -360 180 -360 {lab=S1P}
N 100 -160 180 -160 {lab=S1P}
N 420 -410 420 -360 {lab=S1N}
N 420 -360 420 -160 {lab=S1N}
N 420 -160 420 -130 {lab=S1N}
N 420 -360 560 -360 {lab=S1N}
N 420 -160 500 -160 {lab=S1N}
N 100 -240 100 -220 {lab=ZP}
N 500 -240 500 -220 {lab=ZN}
N 0 -330 0 -300 {lab=OUTP}
N 0 -300 0 -20 {lab=OUTP}
N 0 -20 0 30 {lab=OUTP}
N 0 -300 100 -300 {lab=OUTP}
N -300 -20 -80 -20 {lab=OUTP}
N -80 -20 0 -20 {lab=OUTP}
N -80 -20 -80 220 {lab=OUTP}
N 600 -330 600 -300 {lab=OUTN}
N 600 -300 600 -20 {lab=OUTN}
N 600 -20 600 30 {lab=OUTN}
N 500 -300 600 -300 {lab=OUTN}
N 600 -20 680 -20 {lab=OUTN}
N 680 -20 800 -20 {lab=OUTN}
N 680 -20 680 220 {lab=OUTN}
N -300 -100 140 -100 {lab=INP}
N 460 -100 800 -100 {lab=INN}
N 180 -70 180 -50 {lab=TAIL}
N 420 -70 420 -50 {lab=TAIL}
N 180 -50 300 -50 {lab=TAIL}
N 300 -50 420 -50 {lab=TAIL}
N 300 -50 300 30 {lab=TAIL}
N 180 30 180 0 {lab=IB}
N 180 0 240 0 {lab=IB}
N 240 0 240 60 {lab=IB}
N 220 60 240 60 {lab=IB}
N 240 60 260 60 {lab=IB}
N 0 60 0 90 {lab=VSS}
N 0 90 0 150 {lab=VSS}
N 180 60 180 90 {lab=VSS}
N 180 90 180 150 {lab=VSS}
N 300 60 300 90 {lab=VSS}
N 300 90 300 150 {lab=VSS}
N 600 60 600 90 {lab=VSS}
N 600 90 600 150 {lab=VSS}
N 0 150 180 150 {lab=VSS}
N 180 150 300 150 {lab=VSS}
N 300 150 600 150 {lab=VSS}
N -80 220 20 220 {lab=OUTP}
N -80 280 20 280 {lab=CMS}
N 20 280 320 280 {lab=CMS}
N 320 280 580 280 {lab=CMS}
N 580 280 680 280 {lab=CMS}
N 580 220 680 220 {lab=OUTN}
N 320 280 320 520 {lab=CMS}
N 320 520 400 520 {lab=CMS}
N 160 340 160 370 {lab=VDD}
N 160 370 160 400 {lab=VDD}
N 440 340 440 370 {lab=VDD}
N 440 370 440 400 {lab=VDD}
N 120 400 100 400 {lab=CREF}
N 100 400 100 460 {lab=CREF}
N 100 460 160 460 {lab=CREF}
N 160 430 160 460 {lab=CREF}
N 160 460 160 490 {lab=CREF}
N 480 400 500 400 {lab=CMO}
N 500 400 500 460 {lab=CMO}
N 440 460 500 460 {lab=CMO}
N 500 460 800 460 {lab=CMO}
N 440 430 440 460 {lab=CMO}
N 440 460 440 490 {lab=CMO}
N -300 520 120 520 {lab=VCM}
N 160 550 160 570 {lab=CTAIL}
N 440 550 440 570 {lab=CTAIL}
N 160 570 300 570 {lab=CTAIL}
N 300 570 440 570 {lab=CTAIL}
N 300 570 300 630 {lab=CTAIL}
N 180 630 180 600 {lab=IBC}
N 180 600 240 600 {lab=IBC}
N 240 600 240 660 {lab=IBC}
N 220 660 240 660 {lab=IBC}
N 240 660 260 660 {lab=IBC}
N 180 660 180 690 {lab=VSS}
N 180 690 180 740 {lab=VSS}
N 300 660 300 690 {lab=VSS}
N 300 690 300 740 {lab=VSS}
N 180 740 300 740 {lab=VSS}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -570 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} 800 -100 0 1 {name=p4 lab=INN}
C {opin.sym} -300 -20 0 1 {name=p5 lab=OUTP}
C {opin.sym} 800 -20 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 520 0 0 {name=p7 lab=VCM}
C {opin.sym} 800 460 0 0 {name=p8 lab=CMO}
C {ipin.sym} -300 -540 0 0 {name=p9 lab=CMC}
C {ipin.sym} -300 -510 0 0 {name=p10 lab=IB}
C {ipin.sym} -300 -480 0 0 {name=p11 lab=IBC}
C {lab_wire.sym} 100 -520 0 0 {name=l1 lab=VDD}
C {lab_wire.sym} 100 150 0 0 {name=l2 lab=VSS}
C {lab_wire.sym} 310 -440 0 0 {name=l3 lab=CMC}
C {lab_wire.sym} 300 -10 0 0 {name=l4 lab=TAIL}
C {lab_wire.sym} 170 -360 0 0 {name=l5 lab=S1P}
C {lab_wire.sym} 540 -360 0 0 {name=l6 lab=S1N}
C {lab_wire.sym} 100 -230 0 0 {name=l7 lab=ZP}
C {lab_wire.sym} 500 -230 0 0 {name=l8 lab=ZN}
C {lab_wire.sym} 170 280 0 0 {name=l9 lab=CMS}
C {lab_wire.sym} 300 610 0 0 {name=l10 lab=CTAIL}
C {lab_wire.sym} 140 460 0 0 {name=l11 lab=CREF}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 40 60 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 560 60 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 180 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 160 340 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 440 340 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 160 520 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l21 lab=IBC}
C {lab_wire.sym} 240 740 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 1 {name=MB l=2u w=10u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M0 l=2u w=10u ng=2 m=25 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=M1P l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -100 0 1 {name=M1N l=0.3u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 1 {name=M3P l=0.2u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M3N l=0.2u w=5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -360 0 1 {name=M5P l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -360 0 0 {name=M5N l=0.2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 1 {name=M6P l=2u w=10u ng=2 m=40 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=M6N l=2u w=10u ng=2 m=40 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -270 0 1 {name=RZP w=2e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -270 0 0 {name=RZN w=2e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 100 -190 0 0 {name=CCP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -190 0 1 {name=CCN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -80 250 0 1 {name=RSP w=0.5e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 680 250 0 0 {name=RSN w=0.5e-6 l=18.4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 20 250 0 0 {name=CSP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 250 0 1 {name=CSN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 1 {name=MBC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 660 0 0 {name=MCT l=0.5u w=10u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MC1 l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 520 0 0 {name=MC2 l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 1 {name=MC3 l=0.2u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=MC4 l=0.2u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
