v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
L 4 120 -40 140 -40 {}
L 4 120 40 140 40 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 137.5 -42.5 142.5 -37.5 {name=iout_p dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=iout_n dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=b0 dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=b1 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=b3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=b4 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=b5 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=ibias dir=inout}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {trimdac} -40 -12 0 0 0.35 0.35 {}
T {iout_p} 116 -46 0 1 0.2 0.2 {layer=7}
T {iout_n} 116 34 0 1 0.2 0.2 {layer=7}
T {b0} -116 -126 0 0 0.2 0.2 {layer=7}
T {b1} -116 -86 0 0 0.2 0.2 {layer=7}
T {b2} -116 -46 0 0 0.2 0.2 {layer=7}
T {b3} -116 -6 0 0 0.2 0.2 {layer=7}
T {b4} -116 34 0 0 0.2 0.2 {layer=7}
T {b5} -116 74 0 0 0.2 0.2 {layer=7}
T {ibias} -116 114 0 0 0.2 0.2 {layer=7}
T {vdd} 4 -156 0 0 0.2 0.2 {layer=7}
T {vss} 4 140 0 0 0.2 0.2 {layer=7}
T {@symname} -120 164 0 0 0.2 0.2 {}
T {@name} -120 -184 0 0 0.2 0.2 {}
