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
L 4 -60 -30 60 -30 {}
L 4 -60 60 60 60 {}
L 4 -60 -30 -60 60 {}
L 4 60 -30 60 60 {}
L 4 -60 0 -5 0 {}
L 4 -5 -12.5 -5 12.5 {}
A 4 25 0 20 145 70 {}
L 4 5 0 40 0 {}
L 4 40 0 40 40 {}
L 4 40 40 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=C dir=inout}
L 4 -80 0 -60 0 {}
T {C} -56 -12 0 0 0.15 0.15 {layer=7}
B 5 77.5 37.5 82.5 42.5 {name=BOT dir=inout}
L 4 80 40 60 40 {}
T {BOT} 56 28 0 1 0.15 0.15 {layer=7}
T {@symname} -60 66 0 0 0.2 0.2 {}
T {@name} -60 -54 0 0 0.2 0.2 {}
