v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_bpmir.spice]])"
}
V {}
S {}
E {}
L 4 -180 -80 180 -80 {}
L 4 -180 140 180 140 {}
L 4 -180 -80 -180 140 {}
L 4 180 -80 180 140 {}
L 4 -160 -30 -160 -17.5 {}
L 4 -160 17.5 -160 30 {}
L 4 -147.5 17.5 -160 17.5 {}
L 4 -152.5 -17.5 -160 -17.5 {}
L 4 -120 0 -127.5 0 {}
L 4 -147.5 -22.5 -147.5 22.5 {}
A 4 -132.5 0 5 -360 360 {}
P 4 4 -152.5 -20 -147.5 -17.5 -152.5 -15 -152.5 -20 {fill=true}
P 4 5 -137.5 15 -137.5 -15 -142.5 -15 -142.5 15 -137.5 15 {}
L 4 -147.5 0 -160 0 {}
T {B} -162.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -160 30 -160 40 {}
L 4 -160 40 -180 40 {}
L 4 -120 0 -80 0 {}
L 4 -100 60 -100 0 {}
A 4 -100 0 2.5 0 360 {fill=true}
L 4 -40 -30 -40 -17.5 {}
L 4 -40 17.5 -40 30 {}
L 4 -52.5 17.5 -40 17.5 {}
L 4 -47.5 -17.5 -40 -17.5 {}
L 4 -80 0 -72.5 0 {}
L 4 -52.5 -22.5 -52.5 22.5 {}
A 4 -67.5 0 5 180 360 {}
P 4 4 -47.5 -20 -52.5 -17.5 -47.5 -15 -47.5 -20 {fill=true}
P 4 5 -62.5 15 -62.5 -15 -57.5 -15 -57.5 15 -62.5 15 {}
L 4 -52.5 0 -40 0 {}
T {B} -37.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -40 30 -40 120 {}
L 4 -40 120 180 120 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 17.5 20 17.5 {}
L 4 12.5 -17.5 20 -17.5 {}
L 4 -20 0 -12.5 0 {}
L 4 7.5 -22.5 7.5 22.5 {}
A 4 -7.5 0 5 180 360 {}
P 4 4 12.5 -20 7.5 -17.5 12.5 -15 12.5 -20 {fill=true}
P 4 5 -2.5 15 -2.5 -15 2.5 -15 2.5 15 -2.5 15 {}
L 4 7.5 0 20 0 {}
T {B} 22.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -20 60 -20 0 {}
A 4 -20 60 2.5 0 360 {fill=true}
L 4 20 30 20 100 {}
L 4 20 100 180 100 {}
L 4 80 -30 80 -17.5 {}
L 4 80 17.5 80 30 {}
L 4 67.5 17.5 80 17.5 {}
L 4 72.5 -17.5 80 -17.5 {}
L 4 40 0 47.5 0 {}
L 4 67.5 -22.5 67.5 22.5 {}
A 4 52.5 0 5 180 360 {}
P 4 4 72.5 -20 67.5 -17.5 72.5 -15 72.5 -20 {fill=true}
P 4 5 57.5 15 57.5 -15 62.5 -15 62.5 15 57.5 15 {}
L 4 67.5 0 80 0 {}
T {B} 82.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 40 60 40 0 {}
A 4 40 60 2.5 0 360 {fill=true}
L 4 80 30 80 80 {}
L 4 80 80 180 80 {}
L 4 140 -30 140 -17.5 {}
L 4 140 17.5 140 30 {}
L 4 127.5 17.5 140 17.5 {}
L 4 132.5 -17.5 140 -17.5 {}
L 4 100 0 107.5 0 {}
L 4 127.5 -22.5 127.5 22.5 {}
A 4 112.5 0 5 180 360 {}
P 4 4 132.5 -20 127.5 -17.5 132.5 -15 132.5 -20 {fill=true}
P 4 5 117.5 15 117.5 -15 122.5 -15 122.5 15 117.5 15 {}
L 4 127.5 0 140 0 {}
T {B} 142.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 100 60 100 0 {}
L 4 140 30 140 40 {}
L 4 140 40 180 40 {}
L 4 -180 60 100 60 {}
A 4 -100 60 2.5 0 360 {fill=true}
L 4 -160 -30 -160 -60 {}
L 4 -40 -30 -40 -60 {}
L 4 20 -30 20 -60 {}
L 4 80 -30 80 -60 {}
L 4 140 -30 140 -60 {}
A 4 -40 -60 2.5 0 360 {fill=true}
A 4 20 -60 2.5 0 360 {fill=true}
A 4 80 -60 2.5 0 360 {fill=true}
L 4 -160 -60 140 -60 {}
L 4 20 -60 20 -80 {}
B 5 -202.5 37.5 -197.5 42.5 {name=D0 dir=inout}
L 4 -200 40 -180 40 {}
T {D0} -176 28 0 0 0.15 0.15 {layer=7}
B 5 197.5 37.5 202.5 42.5 {name=D1 dir=inout}
L 4 200 40 180 40 {}
T {D1} 176 28 0 1 0.15 0.15 {layer=7}
B 5 197.5 77.5 202.5 82.5 {name=D2 dir=inout}
L 4 200 80 180 80 {}
T {D2} 176 68 0 1 0.15 0.15 {layer=7}
B 5 197.5 97.5 202.5 102.5 {name=D3 dir=inout}
L 4 200 100 180 100 {}
T {D3} 176 88 0 1 0.15 0.15 {layer=7}
B 5 197.5 117.5 202.5 122.5 {name=D4 dir=inout}
L 4 200 120 180 120 {}
T {D4} 176 108 0 1 0.15 0.15 {layer=7}
B 5 -202.5 57.5 -197.5 62.5 {name=G dir=in}
L 4 -200 60 -180 60 {}
T {G} -176 48 0 0 0.15 0.15 {layer=7}
B 5 17.5 -102.5 22.5 -97.5 {name=S dir=inout}
L 4 20 -100 20 -80 {}
T {S} 24 -78 0 0 0.15 0.15 {layer=7}
B 5 -2.5 157.5 2.5 162.5 {name=B dir=inout}
L 4 0 160 0 140 {}
T {B} 4 128 0 0 0.15 0.15 {layer=7}
T {@symname} 8 146 0 0 0.2 0.2 {}
T {@name} -180 -104 0 0 0.2 0.2 {}
