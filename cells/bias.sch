v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos diode, four 5 ua units at l 2u} 240 -330 0 0 0.2 0.2 {}
T {20 ua to the ota1 ib diode} 240 -210 0 0 0.2 0.2 {}
T {10 ua to the ota1 cm amplifier} 240 -90 0 0 0.2 0.2 {}
T {20 ua to the ota2 ib diode} 240 30 0 0 0.2 0.2 {}
T {10 ua to the ota2 cm amplifier} 240 150 0 0 0.2 0.2 {}
T {ibias diode, nine 2.2 ua
units at l 2u} -280 340 0 0 0.2 0.2 {}
T {eight units, one short to offset its higher vds} 170 350 0 0 0.2 0.2 {}
N -300 300 -40 300 {lab=IBIAS}
N -40 300 20 300 {lab=IBIAS}
N -40 330 -40 300 {lab=IBIAS}
N 20 300 20 360 {lab=IBIAS}
N 0 360 20 360 {lab=IBIAS}
N 20 360 60 360 {lab=IBIAS}
N -40 360 -40 390 {lab=VSS}
N -40 390 -40 440 {lab=VSS}
N 100 360 100 390 {lab=VSS}
N 100 390 100 440 {lab=VSS}
N -40 440 100 440 {lab=VSS}
N 100 -300 100 -250 {lab=PB}
N 100 -250 100 -180 {lab=PB}
N 100 -180 100 -60 {lab=PB}
N 100 -60 100 60 {lab=PB}
N 100 60 100 180 {lab=PB}
N 100 180 100 330 {lab=PB}
N 100 -300 120 -300 {lab=PB}
N 100 -180 120 -180 {lab=PB}
N 100 -60 120 -60 {lab=PB}
N 100 60 120 60 {lab=PB}
N 100 180 120 180 {lab=PB}
N 160 -270 160 -250 {lab=PB}
N 100 -250 160 -250 {lab=PB}
N 160 -350 160 -330 {lab=VDD}
N 160 -330 160 -300 {lab=VDD}
N 160 -230 160 -210 {lab=VDD}
N 160 -210 160 -180 {lab=VDD}
N 160 -110 160 -90 {lab=VDD}
N 160 -90 160 -60 {lab=VDD}
N 160 10 160 30 {lab=VDD}
N 160 30 160 60 {lab=VDD}
N 160 130 160 150 {lab=VDD}
N 160 150 160 180 {lab=VDD}
N 160 -150 160 -130 {lab=IB1}
N 160 -130 500 -130 {lab=IB1}
N 160 -30 160 -10 {lab=IBC1}
N 160 -10 500 -10 {lab=IBC1}
N 160 90 160 110 {lab=IB2}
N 160 110 500 110 {lab=IB2}
N 160 210 160 230 {lab=IBC2}
N 160 230 500 230 {lab=IBC2}
C {iopin.sym} -300 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -350 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 300 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 500 -130 0 0 {name=p4 lab=IB1}
C {opin.sym} 500 -10 0 0 {name=p5 lab=IBC1}
C {opin.sym} 500 110 0 0 {name=p6 lab=IB2}
C {opin.sym} 500 230 0 0 {name=p7 lab=IBC2}
C {lab_pin.sym} 160 -350 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 160 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 160 -110 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 160 10 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 160 130 0 0 {name=l5 lab=VDD}
C {lab_wire.sym} 30 440 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 100 -220 0 0 {name=l7 lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 360 0 1 {name=MN0 l=2u w=4u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 360 0 0 {name=MN1 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=MP0 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -180 0 0 {name=MPIB1 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=MPIBC1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 0 0 {name=MPIB2 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 180 0 0 {name=MPIBC2 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
