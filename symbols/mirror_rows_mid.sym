v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path mirror_rows_mid.spice]])"
}
V {}
S {}
E {}
L 4 -140 -80 160 -80 {}
L 4 -140 120 160 120 {}
L 4 -140 -80 -140 120 {}
L 4 160 -80 160 120 {}
L 4 -120 -30 -120 -17.5 {}
L 4 -120 17.5 -120 30 {}
L 4 -107.5 17.5 -120 17.5 {}
L 4 -112.5 -17.5 -120 -17.5 {}
L 4 -80 0 -87.5 0 {}
L 4 -107.5 -22.5 -107.5 22.5 {}
A 4 -92.5 0 5 -360 360 {}
P 4 4 -112.5 -20 -107.5 -17.5 -112.5 -15 -112.5 -20 {fill=true}
P 4 5 -97.5 15 -97.5 -15 -102.5 -15 -102.5 15 -97.5 15 {}
L 4 -107.5 0 -120 0 {}
T {B} -122.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -120 30 -120 40 {}
L 4 -120 40 -140 40 {}
L 4 -80 0 -40 0 {}
L 4 -60 60 -60 0 {}
A 4 -60 0 2.5 0 360 {fill=true}
L 4 0 -30 0 -17.5 {}
L 4 0 17.5 0 30 {}
L 4 -12.5 17.5 0 17.5 {}
L 4 -7.5 -17.5 0 -17.5 {}
L 4 -40 0 -32.5 0 {}
L 4 -12.5 -22.5 -12.5 22.5 {}
A 4 -27.5 0 5 180 360 {}
P 4 4 -7.5 -20 -12.5 -17.5 -7.5 -15 -7.5 -20 {fill=true}
P 4 5 -22.5 15 -22.5 -15 -17.5 -15 -17.5 15 -22.5 15 {}
L 4 -12.5 0 0 0 {}
T {B} 2.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 0 30 0 100 {}
L 4 0 100 160 100 {}
L 4 60 -30 60 -17.5 {}
L 4 60 17.5 60 30 {}
L 4 47.5 17.5 60 17.5 {}
L 4 52.5 -17.5 60 -17.5 {}
L 4 20 0 27.5 0 {}
L 4 47.5 -22.5 47.5 22.5 {}
A 4 32.5 0 5 180 360 {}
P 4 4 52.5 -20 47.5 -17.5 52.5 -15 52.5 -20 {fill=true}
P 4 5 37.5 15 37.5 -15 42.5 -15 42.5 15 37.5 15 {}
L 4 47.5 0 60 0 {}
T {B} 62.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 20 60 20 0 {}
A 4 20 60 2.5 0 360 {fill=true}
L 4 60 30 60 80 {}
L 4 60 80 160 80 {}
L 4 120 -30 120 -17.5 {}
L 4 120 17.5 120 30 {}
L 4 107.5 17.5 120 17.5 {}
L 4 112.5 -17.5 120 -17.5 {}
L 4 80 0 87.5 0 {}
L 4 107.5 -22.5 107.5 22.5 {}
A 4 92.5 0 5 180 360 {}
P 4 4 112.5 -20 107.5 -17.5 112.5 -15 112.5 -20 {fill=true}
P 4 5 97.5 15 97.5 -15 102.5 -15 102.5 15 97.5 15 {}
L 4 107.5 0 120 0 {}
T {B} 122.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 80 60 80 0 {}
L 4 120 30 120 40 {}
L 4 120 40 160 40 {}
L 4 -140 60 80 60 {}
A 4 -60 60 2.5 0 360 {fill=true}
L 4 -120 -30 -120 -60 {}
L 4 0 -30 0 -60 {}
L 4 60 -30 60 -60 {}
L 4 120 -30 120 -60 {}
A 4 0 -60 2.5 0 360 {fill=true}
A 4 60 -60 2.5 0 360 {fill=true}
L 4 -120 -60 120 -60 {}
L 4 0 -60 0 -80 {}
B 5 -162.5 37.5 -157.5 42.5 {name=D0 dir=inout}
L 4 -160 40 -140 40 {}
T {D0} -136 28 0 0 0.15 0.15 {layer=7}
B 5 177.5 37.5 182.5 42.5 {name=D1 dir=inout}
L 4 180 40 160 40 {}
T {D1} 156 28 0 1 0.15 0.15 {layer=7}
B 5 177.5 77.5 182.5 82.5 {name=D2 dir=inout}
L 4 180 80 160 80 {}
T {D2} 156 68 0 1 0.15 0.15 {layer=7}
B 5 177.5 97.5 182.5 102.5 {name=D3 dir=inout}
L 4 180 100 160 100 {}
T {D3} 156 88 0 1 0.15 0.15 {layer=7}
B 5 -162.5 57.5 -157.5 62.5 {name=G dir=in}
L 4 -160 60 -140 60 {}
T {G} -136 48 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=S dir=inout}
L 4 0 -100 0 -80 {}
T {S} 4 -78 0 0 0.15 0.15 {layer=7}
B 5 -2.5 137.5 2.5 142.5 {name=B dir=inout}
L 4 0 140 0 120 {}
T {B} 4 108 0 0 0.15 0.15 {layer=7}
T {@symname} 8 126 0 0 0.2 0.2 {}
T {@name} -140 -104 0 0 0.2 0.2 {}
