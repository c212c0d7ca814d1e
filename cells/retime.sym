v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -420 100 -420 {}
L 4 -100 440 100 440 {}
L 4 -100 -420 -100 440 {}
L 4 100 -420 100 440 {}
L 4 0 -440 0 -420 {}
L 4 0 440 0 460 {}
L 4 -120 -390 -100 -390 {}
L 4 100 -390 120 -390 {}
L 4 -120 -350 -100 -350 {}
L 4 -120 -330 -100 -330 {}
L 4 -120 -310 -100 -310 {}
L 4 -120 -290 -100 -290 {}
L 4 -120 -270 -100 -270 {}
L 4 -120 -250 -100 -250 {}
L 4 -120 -230 -100 -230 {}
L 4 100 -350 120 -350 {}
L 4 100 -330 120 -330 {}
L 4 100 -310 120 -310 {}
L 4 100 -290 120 -290 {}
L 4 100 -270 120 -270 {}
L 4 100 -250 120 -250 {}
L 4 100 -230 120 -230 {}
L 4 100 -190 120 -190 {}
L 4 100 -170 120 -170 {}
L 4 100 -150 120 -150 {}
L 4 100 -130 120 -130 {}
L 4 100 -110 120 -110 {}
L 4 100 -90 120 -90 {}
L 4 100 -70 120 -70 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
L 4 100 90 120 90 {}
L 4 100 130 120 130 {}
L 4 100 150 120 150 {}
L 4 100 170 120 170 {}
L 4 100 190 120 190 {}
L 4 100 210 120 210 {}
L 4 100 230 120 230 {}
L 4 100 250 120 250 {}
L 4 100 290 120 290 {}
L 4 100 310 120 310 {}
L 4 100 330 120 330 {}
L 4 100 350 120 350 {}
L 4 100 370 120 370 {}
L 4 100 390 120 390 {}
L 4 100 410 120 410 {}
B 5 -2.5 -442.5 2.5 -437.5 {name=VDD dir=inout}
B 5 -2.5 457.5 2.5 462.5 {name=VSS dir=inout}
B 5 -122.5 -392.5 -117.5 -387.5 {name=CLK dir=in}
B 5 117.5 -392.5 122.5 -387.5 {name=CLKC dir=out}
B 5 -122.5 -352.5 -117.5 -347.5 {name=Q0 dir=in}
B 5 -122.5 -332.5 -117.5 -327.5 {name=Q1 dir=in}
B 5 -122.5 -312.5 -117.5 -307.5 {name=Q2 dir=in}
B 5 -122.5 -292.5 -117.5 -287.5 {name=Q3 dir=in}
B 5 -122.5 -272.5 -117.5 -267.5 {name=Q4 dir=in}
B 5 -122.5 -252.5 -117.5 -247.5 {name=Q5 dir=in}
B 5 -122.5 -232.5 -117.5 -227.5 {name=Q6 dir=in}
B 5 117.5 -352.5 122.5 -347.5 {name=D0 dir=out}
B 5 117.5 -332.5 122.5 -327.5 {name=D1 dir=out}
B 5 117.5 -312.5 122.5 -307.5 {name=D2 dir=out}
B 5 117.5 -292.5 122.5 -287.5 {name=D3 dir=out}
B 5 117.5 -272.5 122.5 -267.5 {name=D4 dir=out}
B 5 117.5 -252.5 122.5 -247.5 {name=D5 dir=out}
B 5 117.5 -232.5 122.5 -227.5 {name=D6 dir=out}
B 5 117.5 -192.5 122.5 -187.5 {name=A0 dir=out}
B 5 117.5 -172.5 122.5 -167.5 {name=A1 dir=out}
B 5 117.5 -152.5 122.5 -147.5 {name=A2 dir=out}
B 5 117.5 -132.5 122.5 -127.5 {name=A3 dir=out}
B 5 117.5 -112.5 122.5 -107.5 {name=A4 dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=A5 dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=A6 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=AB0 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=AB1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=AB2 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=AB3 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=AB4 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=AB5 dir=out}
B 5 117.5 87.5 122.5 92.5 {name=AB6 dir=out}
B 5 117.5 127.5 122.5 132.5 {name=B0 dir=out}
B 5 117.5 147.5 122.5 152.5 {name=B1 dir=out}
B 5 117.5 167.5 122.5 172.5 {name=B2 dir=out}
B 5 117.5 187.5 122.5 192.5 {name=B3 dir=out}
B 5 117.5 207.5 122.5 212.5 {name=B4 dir=out}
B 5 117.5 227.5 122.5 232.5 {name=B5 dir=out}
B 5 117.5 247.5 122.5 252.5 {name=B6 dir=out}
B 5 117.5 287.5 122.5 292.5 {name=BB0 dir=out}
B 5 117.5 307.5 122.5 312.5 {name=BB1 dir=out}
B 5 117.5 327.5 122.5 332.5 {name=BB2 dir=out}
B 5 117.5 347.5 122.5 352.5 {name=BB3 dir=out}
B 5 117.5 367.5 122.5 372.5 {name=BB4 dir=out}
B 5 117.5 387.5 122.5 392.5 {name=BB5 dir=out}
B 5 117.5 407.5 122.5 412.5 {name=BB6 dir=out}
T {VDD} 0 -416 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 424 0 0 0.2 0.2 {hcenter=true}
T {CLK} -95 -396 0 0 0.2 0.2 {}
T {CLKC} 95 -396 0 1 0.2 0.2 {}
T {Q0} -95 -356 0 0 0.2 0.2 {}
T {Q1} -95 -336 0 0 0.2 0.2 {}
T {Q2} -95 -316 0 0 0.2 0.2 {}
T {Q3} -95 -296 0 0 0.2 0.2 {}
T {Q4} -95 -276 0 0 0.2 0.2 {}
T {Q5} -95 -256 0 0 0.2 0.2 {}
T {Q6} -95 -236 0 0 0.2 0.2 {}
T {D0} 95 -356 0 1 0.2 0.2 {}
T {D1} 95 -336 0 1 0.2 0.2 {}
T {D2} 95 -316 0 1 0.2 0.2 {}
T {D3} 95 -296 0 1 0.2 0.2 {}
T {D4} 95 -276 0 1 0.2 0.2 {}
T {D5} 95 -256 0 1 0.2 0.2 {}
T {D6} 95 -236 0 1 0.2 0.2 {}
T {A0} 95 -196 0 1 0.2 0.2 {}
T {A1} 95 -176 0 1 0.2 0.2 {}
T {A2} 95 -156 0 1 0.2 0.2 {}
T {A3} 95 -136 0 1 0.2 0.2 {}
T {A4} 95 -116 0 1 0.2 0.2 {}
T {A5} 95 -96 0 1 0.2 0.2 {}
T {A6} 95 -76 0 1 0.2 0.2 {}
T {AB0} 95 -36 0 1 0.2 0.2 {}
T {AB1} 95 -16 0 1 0.2 0.2 {}
T {AB2} 95 4 0 1 0.2 0.2 {}
T {AB3} 95 24 0 1 0.2 0.2 {}
T {AB4} 95 44 0 1 0.2 0.2 {}
T {AB5} 95 64 0 1 0.2 0.2 {}
T {AB6} 95 84 0 1 0.2 0.2 {}
T {B0} 95 124 0 1 0.2 0.2 {}
T {B1} 95 144 0 1 0.2 0.2 {}
T {B2} 95 164 0 1 0.2 0.2 {}
T {B3} 95 184 0 1 0.2 0.2 {}
T {B4} 95 204 0 1 0.2 0.2 {}
T {B5} 95 224 0 1 0.2 0.2 {}
T {B6} 95 244 0 1 0.2 0.2 {}
T {BB0} 95 284 0 1 0.2 0.2 {}
T {BB1} 95 304 0 1 0.2 0.2 {}
T {BB2} 95 324 0 1 0.2 0.2 {}
T {BB3} 95 344 0 1 0.2 0.2 {}
T {BB4} 95 364 0 1 0.2 0.2 {}
T {BB5} 95 384 0 1 0.2 0.2 {}
T {BB6} 95 404 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -440 0 0 0.2 0.2 {}
