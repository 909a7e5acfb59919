v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path res_small.spice]])"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=A_A dir=inout}
L 4 -150 -20 -130 -20 {}
T {A_A} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=A_B dir=inout}
L 4 130 -20 150 -20 {}
T {A_B} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=B_A dir=inout}
L 4 -150 0 -130 0 {}
T {B_A} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=B_B dir=inout}
L 4 130 0 150 0 {}
T {B_B} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=SUB dir=inout}
L 4 -150 20 -130 20 {}
T {SUB} -125 16 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
