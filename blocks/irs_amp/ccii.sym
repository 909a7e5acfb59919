v {xschem version=3.4.5 file_version=1.2}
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
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=y dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=x dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=z dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {CCII+} -30 -12 0 0 0.3 0.3 {}
T {y} -76 -46 0 0 0.2 0.2 {layer=7}
T {iref} -76 34 0 0 0.2 0.2 {layer=7}
T {x} 76 -46 0 1 0.2 0.2 {layer=7}
T {z} 76 34 0 1 0.2 0.2 {layer=7}
T {vdd} 4 -76 0 0 0.2 0.2 {layer=7}
T {vss} 4 60 0 0 0.2 0.2 {layer=7}
T {@symname} -80 84 0 0 0.2 0.2 {}
T {@name} -80 -104 0 0 0.2 0.2 {}
