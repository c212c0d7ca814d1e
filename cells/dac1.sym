v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 -100 180 100 180 {}
L 4 -100 -180 -100 180 {}
L 4 100 -180 100 180 {}
L 4 -40 -200 -40 -180 {}
L 4 40 -200 40 -180 {}
L 4 -40 180 -40 200 {}
L 4 40 180 40 200 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -150 -100 -150 {}
L 4 -120 -130 -100 -130 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 -120 130 -100 130 {}
L 4 -120 150 -100 150 {}
L 4 -120 -170 -100 -170 {}
L 4 -120 170 -100 170 {}
B 5 -42.5 -202.5 -37.5 -197.5 {name=VDD dir=inout}
B 5 -42.5 197.5 -37.5 202.5 {name=VSS dir=inout}
B 5 37.5 -202.5 42.5 -197.5 {name=VREFP dir=inout}
B 5 37.5 197.5 42.5 202.5 {name=VREFN dir=inout}
B 5 -122.5 -172.5 -117.5 -167.5 {name=INP dir=in}
B 5 -122.5 167.5 -117.5 172.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 -122.5 -152.5 -117.5 -147.5 {name=GP0 dir=in}
B 5 -122.5 -132.5 -117.5 -127.5 {name=GP1 dir=in}
B 5 -122.5 -112.5 -117.5 -107.5 {name=GP2 dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=GP3 dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=GP4 dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=GP5 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=GP6 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=GN0 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=GN1 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=GN2 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=GN3 dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=GN4 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=GN5 dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=GN6 dir=in}
T {VDD} -40 -176 0 0 0.2 0.2 {hcenter=true}
T {VREFP} 40 -176 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 164 0 0 0.2 0.2 {hcenter=true}
T {VREFN} 40 164 0 0 0.2 0.2 {hcenter=true}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
T {INP} -95 -176 0 0 0.2 0.2 {}
T {INN} -95 164 0 0 0.2 0.2 {}
T {GP0} -95 -156 0 0 0.2 0.2 {}
T {GP1} -95 -136 0 0 0.2 0.2 {}
T {GP2} -95 -116 0 0 0.2 0.2 {}
T {GP3} -95 -96 0 0 0.2 0.2 {}
T {GP4} -95 -76 0 0 0.2 0.2 {}
T {GP5} -95 -56 0 0 0.2 0.2 {}
T {GP6} -95 -36 0 0 0.2 0.2 {}
T {GN0} -95 24 0 0 0.2 0.2 {}
T {GN1} -95 44 0 0 0.2 0.2 {}
T {GN2} -95 64 0 0 0.2 0.2 {}
T {GN3} -95 84 0 0 0.2 0.2 {}
T {GN4} -95 104 0 0 0.2 0.2 {}
T {GN5} -95 124 0 0 0.2 0.2 {}
T {GN6} -95 144 0 0 0.2 0.2 {}
T {@symname} 20 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -200 0 0 0.2 0.2 {}
