* three fingers of one device (the middle one drawn source-first), a finger of
* another gate, a resistor and a capacitor, as Magic writes them
.subckt pair VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=3p pd=10u as=1p ps=6u w=5u l=0.3u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=8u
+ w=5u l=0.3u pre_layout=0
X3 Y B VSS VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=0.3u pre_layout=0
X4 Y VDD VSS rppd l=7u w=2u
C0 Y VSS 1.5f
.ends pair
