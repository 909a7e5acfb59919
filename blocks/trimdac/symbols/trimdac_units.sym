v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path trimdac_units.spice]])"
}
V {}
S {}
E {}
L 4 -240 -180 240 -180 {}
L 4 -240 80 240 80 {}
L 4 -240 -180 -240 80 {}
L 4 240 -180 240 80 {}
L 4 -220 -30 -220 -17.5 {}
L 4 -220 17.5 -220 30 {}
L 4 -207.5 -17.5 -220 -17.5 {}
L 4 -207.5 17.5 -215 17.5 {}
L 4 -207.5 -22.5 -207.5 22.5 {}
L 4 -180 0 -197.5 0 {}
P 4 4 -215 15 -220 17.5 -215 20 -215 15 {fill=true}
P 4 5 -197.5 15 -197.5 -15 -202.5 -15 -202.5 15 -197.5 15 {}
L 4 -207.5 0 -220 0 {}
T {B} -222.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -220 -30 -220 -40 {}
L 4 -220 -40 -240 -40 {}
L 4 -180 0 -140 0 {}
L 4 -160 -60 -160 0 {}
A 4 -160 0 2.5 0 360 {fill=true}
L 4 -100 -30 -100 -17.5 {}
L 4 -100 17.5 -100 30 {}
L 4 -112.5 -17.5 -100 -17.5 {}
L 4 -112.5 17.5 -105 17.5 {}
L 4 -112.5 -22.5 -112.5 22.5 {}
L 4 -140 0 -122.5 0 {}
P 4 4 -105 15 -100 17.5 -105 20 -105 15 {fill=true}
P 4 5 -122.5 15 -122.5 -15 -117.5 -15 -117.5 15 -122.5 15 {}
L 4 -112.5 0 -100 0 {}
T {B} -97.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -100 -30 -100 -160 {}
L 4 -100 -160 240 -160 {}
L 4 -40 -30 -40 -17.5 {}
L 4 -40 17.5 -40 30 {}
L 4 -52.5 -17.5 -40 -17.5 {}
L 4 -52.5 17.5 -45 17.5 {}
L 4 -52.5 -22.5 -52.5 22.5 {}
L 4 -80 0 -62.5 0 {}
P 4 4 -45 15 -40 17.5 -45 20 -45 15 {fill=true}
P 4 5 -62.5 15 -62.5 -15 -57.5 -15 -57.5 15 -62.5 15 {}
L 4 -52.5 0 -40 0 {}
T {B} -37.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -80 -60 -80 0 {}
A 4 -80 -60 2.5 0 360 {fill=true}
L 4 -40 -30 -40 -140 {}
L 4 -40 -140 240 -140 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 15 17.5 {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 -20 0 -2.5 0 {}
P 4 4 15 15 20 17.5 15 20 15 15 {fill=true}
P 4 5 -2.5 15 -2.5 -15 2.5 -15 2.5 15 -2.5 15 {}
L 4 7.5 0 20 0 {}
T {B} 22.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -20 -60 -20 0 {}
A 4 -20 -60 2.5 0 360 {fill=true}
L 4 20 -30 20 -120 {}
L 4 20 -120 240 -120 {}
L 4 80 -30 80 -17.5 {}
L 4 80 17.5 80 30 {}
L 4 67.5 -17.5 80 -17.5 {}
L 4 67.5 17.5 75 17.5 {}
L 4 67.5 -22.5 67.5 22.5 {}
L 4 40 0 57.5 0 {}
P 4 4 75 15 80 17.5 75 20 75 15 {fill=true}
P 4 5 57.5 15 57.5 -15 62.5 -15 62.5 15 57.5 15 {}
L 4 67.5 0 80 0 {}
T {B} 82.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 40 -60 40 0 {}
A 4 40 -60 2.5 0 360 {fill=true}
L 4 80 -30 80 -100 {}
L 4 80 -100 240 -100 {}
L 4 140 -30 140 -17.5 {}
L 4 140 17.5 140 30 {}
L 4 127.5 -17.5 140 -17.5 {}
L 4 127.5 17.5 135 17.5 {}
L 4 127.5 -22.5 127.5 22.5 {}
L 4 100 0 117.5 0 {}
P 4 4 135 15 140 17.5 135 20 135 15 {fill=true}
P 4 5 117.5 15 117.5 -15 122.5 -15 122.5 15 117.5 15 {}
L 4 127.5 0 140 0 {}
T {B} 142.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 100 -60 100 0 {}
A 4 100 -60 2.5 0 360 {fill=true}
L 4 140 -30 140 -80 {}
L 4 140 -80 240 -80 {}
L 4 200 -30 200 -17.5 {}
L 4 200 17.5 200 30 {}
L 4 187.5 -17.5 200 -17.5 {}
L 4 187.5 17.5 195 17.5 {}
L 4 187.5 -22.5 187.5 22.5 {}
L 4 160 0 177.5 0 {}
P 4 4 195 15 200 17.5 195 20 195 15 {fill=true}
P 4 5 177.5 15 177.5 -15 182.5 -15 182.5 15 177.5 15 {}
L 4 187.5 0 200 0 {}
T {B} 202.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 160 -60 160 0 {}
L 4 200 -30 200 -40 {}
L 4 200 -40 240 -40 {}
L 4 -240 -60 160 -60 {}
A 4 -160 -60 2.5 0 360 {fill=true}
L 4 -220 30 -220 60 {}
L 4 -100 30 -100 60 {}
L 4 -40 30 -40 60 {}
L 4 20 30 20 60 {}
L 4 80 30 80 60 {}
L 4 140 30 140 60 {}
L 4 200 30 200 60 {}
A 4 -100 60 2.5 0 360 {fill=true}
A 4 -40 60 2.5 0 360 {fill=true}
A 4 20 60 2.5 0 360 {fill=true}
A 4 80 60 2.5 0 360 {fill=true}
A 4 140 60 2.5 0 360 {fill=true}
L 4 -220 60 200 60 {}
L 4 20 60 20 80 {}
B 5 -262.5 -42.5 -257.5 -37.5 {name=D0 dir=inout}
L 4 -260 -40 -240 -40 {}
T {D0} -236 -52 0 0 0.15 0.15 {layer=7}
B 5 257.5 -162.5 262.5 -157.5 {name=D1 dir=inout}
L 4 260 -160 240 -160 {}
T {D1} 236 -172 0 1 0.15 0.15 {layer=7}
B 5 257.5 -142.5 262.5 -137.5 {name=D2 dir=inout}
L 4 260 -140 240 -140 {}
T {D2} 236 -152 0 1 0.15 0.15 {layer=7}
B 5 257.5 -122.5 262.5 -117.5 {name=D3 dir=inout}
L 4 260 -120 240 -120 {}
T {D3} 236 -132 0 1 0.15 0.15 {layer=7}
B 5 257.5 -102.5 262.5 -97.5 {name=D4 dir=inout}
L 4 260 -100 240 -100 {}
T {D4} 236 -112 0 1 0.15 0.15 {layer=7}
B 5 257.5 -82.5 262.5 -77.5 {name=D5 dir=inout}
L 4 260 -80 240 -80 {}
T {D5} 236 -92 0 1 0.15 0.15 {layer=7}
B 5 257.5 -42.5 262.5 -37.5 {name=D6 dir=inout}
L 4 260 -40 240 -40 {}
T {D6} 236 -52 0 1 0.15 0.15 {layer=7}
B 5 -262.5 -62.5 -257.5 -57.5 {name=G dir=in}
L 4 -260 -60 -240 -60 {}
T {G} -236 -72 0 0 0.15 0.15 {layer=7}
B 5 17.5 97.5 22.5 102.5 {name=S dir=inout}
L 4 20 100 20 80 {}
T {S} 24 68 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -202.5 2.5 -197.5 {name=B dir=inout}
L 4 0 -200 0 -180 {}
T {B} 4 -178 0 0 0.15 0.15 {layer=7}
T {@symname} 28 86 0 0 0.2 0.2 {}
T {@name} -240 -204 0 0 0.2 0.2 {}
