v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=IB1 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IBC1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IB2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IBC2 dir=out}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {IBIAS} -75 -7 0 0 0.2 0.2 {}
T {IB1} 75 -47 0 1 0.2 0.2 {}
T {IBC1} 75 -27 0 1 0.2 0.2 {}
T {IB2} 75 13 0 1 0.2 0.2 {}
T {IBC2} 75 33 0 1 0.2 0.2 {}
T {@symname} -10 25 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
