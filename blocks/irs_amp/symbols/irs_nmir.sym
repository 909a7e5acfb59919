v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_nmir.spice]])"
}
V {}
S {}
E {}
L 4 -200 -160 220 -160 {}
L 4 -200 80 220 80 {}
L 4 -200 -160 -200 80 {}
L 4 220 -160 220 80 {}
L 4 -180 -30 -180 -17.5 {}
L 4 -180 17.5 -180 30 {}
L 4 -167.5 -17.5 -180 -17.5 {}
L 4 -167.5 17.5 -175 17.5 {}
L 4 -167.5 -22.5 -167.5 22.5 {}
L 4 -140 0 -157.5 0 {}
P 4 4 -175 15 -180 17.5 -175 20 -175 15 {fill=true}
P 4 5 -157.5 15 -157.5 -15 -162.5 -15 -162.5 15 -157.5 15 {}
L 4 -167.5 0 -180 0 {}
T {B} -182.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -180 -30 -180 -40 {}
L 4 -180 -40 -200 -40 {}
L 4 -140 0 -100 0 {}
L 4 -120 -60 -120 0 {}
A 4 -120 0 2.5 0 360 {fill=true}
L 4 -60 -30 -60 -17.5 {}
L 4 -60 17.5 -60 30 {}
L 4 -72.5 -17.5 -60 -17.5 {}
L 4 -72.5 17.5 -65 17.5 {}
L 4 -72.5 -22.5 -72.5 22.5 {}
L 4 -100 0 -82.5 0 {}
P 4 4 -65 15 -60 17.5 -65 20 -65 15 {fill=true}
P 4 5 -82.5 15 -82.5 -15 -77.5 -15 -77.5 15 -82.5 15 {}
L 4 -72.5 0 -60 0 {}
T {B} -57.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -60 -30 -60 -140 {}
L 4 -60 -140 220 -140 {}
L 4 0 -30 0 -17.5 {}
L 4 0 17.5 0 30 {}
L 4 -12.5 -17.5 0 -17.5 {}
L 4 -12.5 17.5 -5 17.5 {}
L 4 -12.5 -22.5 -12.5 22.5 {}
L 4 -40 0 -22.5 0 {}
P 4 4 -5 15 0 17.5 -5 20 -5 15 {fill=true}
P 4 5 -22.5 15 -22.5 -15 -17.5 -15 -17.5 15 -22.5 15 {}
L 4 -12.5 0 0 0 {}
T {B} 2.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -40 -60 -40 0 {}
A 4 -40 -60 2.5 0 360 {fill=true}
L 4 0 -30 0 -120 {}
L 4 0 -120 220 -120 {}
L 4 60 -30 60 -17.5 {}
L 4 60 17.5 60 30 {}
L 4 47.5 -17.5 60 -17.5 {}
L 4 47.5 17.5 55 17.5 {}
L 4 47.5 -22.5 47.5 22.5 {}
L 4 20 0 37.5 0 {}
P 4 4 55 15 60 17.5 55 20 55 15 {fill=true}
P 4 5 37.5 15 37.5 -15 42.5 -15 42.5 15 37.5 15 {}
L 4 47.5 0 60 0 {}
T {B} 62.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 20 -60 20 0 {}
A 4 20 -60 2.5 0 360 {fill=true}
L 4 60 -30 60 -100 {}
L 4 60 -100 220 -100 {}
L 4 120 -30 120 -17.5 {}
L 4 120 17.5 120 30 {}
L 4 107.5 -17.5 120 -17.5 {}
L 4 107.5 17.5 115 17.5 {}
L 4 107.5 -22.5 107.5 22.5 {}
L 4 80 0 97.5 0 {}
P 4 4 115 15 120 17.5 115 20 115 15 {fill=true}
P 4 5 97.5 15 97.5 -15 102.5 -15 102.5 15 97.5 15 {}
L 4 107.5 0 120 0 {}
T {B} 122.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 80 -60 80 0 {}
A 4 80 -60 2.5 0 360 {fill=true}
L 4 120 -30 120 -80 {}
L 4 120 -80 220 -80 {}
L 4 180 -30 180 -17.5 {}
L 4 180 17.5 180 30 {}
L 4 167.5 -17.5 180 -17.5 {}
L 4 167.5 17.5 175 17.5 {}
L 4 167.5 -22.5 167.5 22.5 {}
L 4 140 0 157.5 0 {}
P 4 4 175 15 180 17.5 175 20 175 15 {fill=true}
P 4 5 157.5 15 157.5 -15 162.5 -15 162.5 15 157.5 15 {}
L 4 167.5 0 180 0 {}
T {B} 182.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 140 -60 140 0 {}
L 4 180 -30 180 -40 {}
L 4 180 -40 220 -40 {}
L 4 -200 -60 140 -60 {}
A 4 -120 -60 2.5 0 360 {fill=true}
L 4 -180 30 -180 60 {}
L 4 -60 30 -60 60 {}
L 4 0 30 0 60 {}
L 4 60 30 60 60 {}
L 4 120 30 120 60 {}
L 4 180 30 180 60 {}
A 4 -60 60 2.5 0 360 {fill=true}
A 4 0 60 2.5 0 360 {fill=true}
A 4 60 60 2.5 0 360 {fill=true}
A 4 120 60 2.5 0 360 {fill=true}
L 4 -180 60 180 60 {}
L 4 0 60 0 80 {}
B 5 -222.5 -42.5 -217.5 -37.5 {name=D0 dir=inout}
L 4 -220 -40 -200 -40 {}
T {D0} -196 -52 0 0 0.15 0.15 {layer=7}
B 5 237.5 -142.5 242.5 -137.5 {name=D1 dir=inout}
L 4 240 -140 220 -140 {}
T {D1} 216 -152 0 1 0.15 0.15 {layer=7}
B 5 237.5 -122.5 242.5 -117.5 {name=D2 dir=inout}
L 4 240 -120 220 -120 {}
T {D2} 216 -132 0 1 0.15 0.15 {layer=7}
B 5 237.5 -102.5 242.5 -97.5 {name=D3 dir=inout}
L 4 240 -100 220 -100 {}
T {D3} 216 -112 0 1 0.15 0.15 {layer=7}
B 5 237.5 -82.5 242.5 -77.5 {name=D4 dir=inout}
L 4 240 -80 220 -80 {}
T {D4} 216 -92 0 1 0.15 0.15 {layer=7}
B 5 237.5 -42.5 242.5 -37.5 {name=D5 dir=inout}
L 4 240 -40 220 -40 {}
T {D5} 216 -52 0 1 0.15 0.15 {layer=7}
B 5 -222.5 -62.5 -217.5 -57.5 {name=G dir=in}
L 4 -220 -60 -200 -60 {}
T {G} -196 -72 0 0 0.15 0.15 {layer=7}
B 5 -2.5 97.5 2.5 102.5 {name=S dir=inout}
L 4 0 100 0 80 {}
T {S} 4 68 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -182.5 2.5 -177.5 {name=B dir=inout}
L 4 0 -180 0 -160 {}
T {B} 4 -158 0 0 0.15 0.15 {layer=7}
T {@symname} 8 86 0 0 0.2 0.2 {}
T {@name} -200 -184 0 0 0.2 0.2 {}
