v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=REFP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=REFN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {CLK} -95 -46 0 0 0.2 0.2 {}
T {INP} -95 -26 0 0 0.2 0.2 {}
T {INN} -95 -6 0 0 0.2 0.2 {}
T {REFP} -95 14 0 0 0.2 0.2 {}
T {REFN} -95 34 0 0 0.2 0.2 {}
T {OUTP} 95 -26 0 1 0.2 0.2 {}
T {OUTN} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 -46 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
