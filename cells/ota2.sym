v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 40 120 40 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INP dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUTP dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTN dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VCM dir=in}
B 5 117.5 37.5 122.5 42.5 {name=CMO dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=CMC dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=IB dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IBC dir=in}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 103 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -87 0 0 0.2 0.2 {}
T {INN} -95 -67 0 0 0.2 0.2 {}
T {VCM} -95 -27 0 0 0.2 0.2 {}
T {CMC} -95 33 0 0 0.2 0.2 {}
T {IB} -95 53 0 0 0.2 0.2 {}
T {IBC} -95 73 0 0 0.2 0.2 {}
T {OUTP} 95 -67 0 1 0.2 0.2 {}
T {OUTN} 95 -47 0 1 0.2 0.2 {}
T {CMO} 95 33 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -140 0 0 0.2 0.2 {}
