v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -60 -70 -60 70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -100 0 -35 {}
L 4 0 35 0 100 {}
L 4 -40 58.333 -40 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=iref dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {-} -55 -52 0 0 0.3 0.3 {}
T {+} -55 28 0 0 0.3 0.3 {}
T {inn} -100 -58 0 0 0.2 0.2 {layer=7}
T {inp} -100 22 0 0 0.2 0.2 {layer=7}
T {out} 82 -18 0 0 0.2 0.2 {layer=7}
T {iref} -76 84 0 0 0.2 0.2 {layer=7}
T {vdd} 4 -96 0 0 0.2 0.2 {layer=7}
T {vss} 4 84 0 0 0.2 0.2 {layer=7}
T {@symname} 20 -60 0 0 0.2 0.2 {}
T {@name} 20 40 0 0 0.2 0.2 {}
