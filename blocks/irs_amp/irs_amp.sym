v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=y1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=y2 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=outp dir=out}
B 5 137.5 37.5 142.5 42.5 {name=outn dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=iout_p dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=iout_n dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {irs_amp} -40 -12 0 0 0.35 0.35 {}
T {y1} -116 -66 0 0 0.2 0.2 {layer=7}
T {y2} -116 -26 0 0 0.2 0.2 {layer=7}
T {iout_p (X1)} -116 14 0 0 0.2 0.2 {layer=7}
T {iout_n (X2)} -116 54 0 0 0.2 0.2 {layer=7}
T {outp} 116 -46 0 1 0.2 0.2 {layer=7}
T {outn} 116 34 0 1 0.2 0.2 {layer=7}
T {vdd} 4 -96 0 0 0.2 0.2 {layer=7}
T {vss} 4 80 0 0 0.2 0.2 {layer=7}
T {@symname} -120 104 0 0 0.2 0.2 {}
T {@name} -120 -124 0 0 0.2 0.2 {}
