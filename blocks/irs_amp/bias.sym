v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ir1 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=ir2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ir3 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=ir4 dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {constant-gm
bias} -60 -30 0 0 0.3 0.3 {}
T {ir1 (sink)} 76 -66 0 1 0.2 0.2 {layer=7}
T {ir2 (sink)} 76 -26 0 1 0.2 0.2 {layer=7}
T {ir3 (source)} 76 14 0 1 0.2 0.2 {layer=7}
T {ir4 (source)} 76 54 0 1 0.2 0.2 {layer=7}
T {vdd} 4 -96 0 0 0.2 0.2 {layer=7}
T {vss} 4 80 0 0 0.2 0.2 {layer=7}
T {@symname} -80 104 0 0 0.2 0.2 {}
T {@name} -80 -124 0 0 0.2 0.2 {}
