v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path pnp_1in24.spice]])"
}
V {}
S {}
E {}
L 4 -130 -30 130 -30 {}
L 4 -130 30 130 30 {}
L 4 -130 -30 -130 30 {}
L 4 130 -30 130 30 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=E1 dir=inout}
L 4 -150 -10 -130 -10 {}
T {E1} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=E24 dir=inout}
L 4 130 -10 150 -10 {}
T {E24} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=B dir=inout}
L 4 -150 10 -130 10 {}
T {B} -125 6 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=C dir=inout}
L 4 130 10 150 10 {}
T {C} 125 6 0 1 0.2 0.2 {}
T {@symname} -60 35 0 0 0.3 0.3 {}
T {@name} 135 -50 0 0 0.2 0.2 {}
