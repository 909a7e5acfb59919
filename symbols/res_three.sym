v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path res_three.spice]])"
}
V {}
S {}
E {}
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=A_A dir=inout}
L 4 -150 -30 -130 -30 {}
T {A_A} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=A_B dir=inout}
L 4 130 -30 150 -30 {}
T {A_B} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=B_A dir=inout}
L 4 -150 -10 -130 -10 {}
T {B_A} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=B_B dir=inout}
L 4 130 -10 150 -10 {}
T {B_B} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=C_A dir=inout}
L 4 -150 10 -130 10 {}
T {C_A} -125 6 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=C_B dir=inout}
L 4 130 10 150 10 {}
T {C_B} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=SUB dir=inout}
L 4 -150 30 -130 30 {}
T {SUB} -125 26 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.3 0.3 {}
T {@name} 135 -70 0 0 0.2 0.2 {}
