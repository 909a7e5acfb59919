v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path caparray_cap_mim_m3_1_10x10_C_4_D_2_r1.spice]])"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 20 130 20 {}
L 4 -130 -20 -130 20 {}
L 4 130 -20 130 20 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=C dir=inout}
L 4 -150 0 -130 0 {}
T {C} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=BOT dir=inout}
L 4 130 0 150 0 {}
T {BOT} 125 -4 0 1 0.2 0.2 {}
T {@symname} -60 25 0 0 0.3 0.3 {}
T {@name} 135 -40 0 0 0.2 0.2 {}
