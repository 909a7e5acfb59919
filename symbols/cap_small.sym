v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path cap_small.spice]])"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 80 60 80 {}
L 4 -60 -50 -60 80 {}
L 4 60 -50 60 80 {}
L 4 -60 -20 -5 -20 {}
L 4 -5 -32.5 -5 -7.5 {}
A 4 25 -20 20 145 70 {}
L 4 5 -20 40 -20 {}
L 4 -60 20 -5 20 {}
L 4 -5 7.5 -5 32.5 {}
A 4 25 20 20 145 70 {}
L 4 5 20 40 20 {}
A 4 40 20 2.5 0 360 {fill=true}
L 4 40 -20 40 60 {}
L 4 40 60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
L 4 -80 -20 -60 -20 {}
T {A} -56 -32 0 0 0.15 0.15 {layer=7}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=inout}
L 4 -80 20 -60 20 {}
T {B} -56 8 0 0 0.15 0.15 {layer=7}
B 5 77.5 57.5 82.5 62.5 {name=BOT dir=inout}
L 4 80 60 60 60 {}
T {BOT} 56 48 0 1 0.15 0.15 {layer=7}
T {@symname} -60 86 0 0 0.2 0.2 {}
T {@name} -60 -74 0 0 0.2 0.2 {}
