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
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=TOP dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VG dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=T0 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=T1 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=T2 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=T3 dir=in}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {TOP} 95 -26 0 1 0.2 0.2 {}
T {VG} 95 14 0 1 0.2 0.2 {}
T {T0} -95 -36 0 0 0.2 0.2 {}
T {T1} -95 -16 0 0 0.2 0.2 {}
T {T2} -95 4 0 0 0.2 0.2 {}
T {T3} -95 24 0 0 0.2 0.2 {}
T {@symname} 0 -56 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
