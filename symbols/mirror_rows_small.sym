v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path mirror_rows_small.spice]])"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 80 120 80 {}
L 4 -120 -100 -120 80 {}
L 4 120 -100 120 80 {}
L 4 -100 -30 -100 -17.5 {}
L 4 -100 17.5 -100 30 {}
L 4 -87.5 -17.5 -100 -17.5 {}
L 4 -87.5 17.5 -95 17.5 {}
L 4 -87.5 -22.5 -87.5 22.5 {}
L 4 -60 0 -77.5 0 {}
P 4 4 -95 15 -100 17.5 -95 20 -95 15 {fill=true}
P 4 5 -77.5 15 -77.5 -15 -82.5 -15 -82.5 15 -77.5 15 {}
L 4 -87.5 0 -100 0 {}
T {B} -102.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -100 -30 -100 -40 {}
L 4 -100 -40 -120 -40 {}
L 4 -60 0 -20 0 {}
L 4 -40 -60 -40 0 {}
A 4 -40 0 2.5 0 360 {fill=true}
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
L 4 20 -30 20 -80 {}
L 4 20 -80 120 -80 {}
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
L 4 80 -30 80 -40 {}
L 4 80 -40 120 -40 {}
L 4 -120 -60 40 -60 {}
A 4 -40 -60 2.5 0 360 {fill=true}
L 4 -100 30 -100 60 {}
L 4 20 30 20 60 {}
L 4 80 30 80 60 {}
A 4 20 60 2.5 0 360 {fill=true}
L 4 -100 60 80 60 {}
L 4 20 60 20 80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=D0 dir=inout}
L 4 -140 -40 -120 -40 {}
T {D0} -116 -52 0 0 0.15 0.15 {layer=7}
B 5 137.5 -82.5 142.5 -77.5 {name=D1 dir=inout}
L 4 140 -80 120 -80 {}
T {D1} 116 -92 0 1 0.15 0.15 {layer=7}
B 5 137.5 -42.5 142.5 -37.5 {name=D2 dir=inout}
L 4 140 -40 120 -40 {}
T {D2} 116 -52 0 1 0.15 0.15 {layer=7}
B 5 -142.5 -62.5 -137.5 -57.5 {name=G dir=in}
L 4 -140 -60 -120 -60 {}
T {G} -116 -72 0 0 0.15 0.15 {layer=7}
B 5 17.5 97.5 22.5 102.5 {name=S dir=inout}
L 4 20 100 20 80 {}
T {S} 24 68 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=B dir=inout}
L 4 0 -120 0 -100 {}
T {B} 4 -98 0 0 0.15 0.15 {layer=7}
T {@symname} 28 86 0 0 0.2 0.2 {}
T {@name} -120 -124 0 0 0.2 0.2 {}
