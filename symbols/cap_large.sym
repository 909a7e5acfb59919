v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path cap_large.spice]])"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 100 60 100 {}
L 4 -60 -70 -60 100 {}
L 4 60 -70 60 100 {}
L 4 -60 -40 -5 -40 {}
L 4 -5 -52.5 -5 -27.5 {}
A 4 25 -40 20 145 70 {}
L 4 5 -40 40 -40 {}
L 4 -60 0 -5 0 {}
L 4 -5 -12.5 -5 12.5 {}
A 4 25 0 20 145 70 {}
L 4 5 0 40 0 {}
A 4 40 0 2.5 0 360 {fill=true}
L 4 -60 40 -5 40 {}
L 4 -5 27.5 -5 52.5 {}
A 4 25 40 20 145 70 {}
L 4 5 40 40 40 {}
A 4 40 40 2.5 0 360 {fill=true}
L 4 40 -40 40 80 {}
L 4 40 80 60 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=inout}
L 4 -80 -40 -60 -40 {}
T {A} -56 -52 0 0 0.15 0.15 {layer=7}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=inout}
L 4 -80 0 -60 0 {}
T {B} -56 -12 0 0 0.15 0.15 {layer=7}
B 5 -82.5 37.5 -77.5 42.5 {name=C dir=inout}
L 4 -80 40 -60 40 {}
T {C} -56 28 0 0 0.15 0.15 {layer=7}
B 5 77.5 77.5 82.5 82.5 {name=BOT dir=inout}
L 4 80 80 60 80 {}
T {BOT} 56 68 0 1 0.15 0.15 {layer=7}
T {@symname} -60 106 0 0 0.2 0.2 {}
T {@name} -60 -94 0 0 0.2 0.2 {}
