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
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=y1 dir=in}
L 4 -100 -40 -80 -40 {}
T {y1} -76 -46 0 0 0.15 0.15 {layer=7}
B 5 -102.5 37.5 -97.5 42.5 {name=y2 dir=in}
L 4 -100 40 -80 40 {}
T {y2} -76 34 0 0 0.15 0.15 {layer=7}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
L 4 100 -40 80 -40 {}
T {outp} 76 -46 0 1 0.15 0.15 {layer=7}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out}
L 4 100 40 80 40 {}
T {outn} 76 34 0 1 0.15 0.15 {layer=7}
B 5 -42.5 117.5 -37.5 122.5 {name=iout_p dir=inout}
L 4 -40 120 -40 100 {}
T {iout_p} -36 84 0 0 0.15 0.15 {layer=7}
B 5 37.5 117.5 42.5 122.5 {name=iout_n dir=inout}
L 4 40 120 40 100 {}
T {iout_n} 44 84 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 4 -96 0 0 0.15 0.15 {layer=7}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 4 84 0 0 0.15 0.15 {layer=7}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {PROVISIONAL stand-in} -60 4 0 0 0.15 0.15 {}
T {@name} -80 -124 0 0 0.2 0.2 {}
