v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 0 -120 0 -100 {}
L 4 -40 100 -40 120 {}
L 4 40 100 40 120 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VREFP dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=VREFN dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=TM3 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=TM2 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=TM1 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=T0 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=TP1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=TP2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=TP3 dir=out}
T {VREFP} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VREFN} -40 84 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 84 0 0 0.2 0.2 {hcenter=true}
T {TM3} 95 -66 0 1 0.2 0.2 {}
T {TM2} 95 -46 0 1 0.2 0.2 {}
T {TM1} 95 -26 0 1 0.2 0.2 {}
T {T0} 95 -6 0 1 0.2 0.2 {}
T {TP1} 95 14 0 1 0.2 0.2 {}
T {TP2} 95 34 0 1 0.2 0.2 {}
T {TP3} 95 54 0 1 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -120 0 0 0.2 0.2 {}
