v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path pnparray_pnp_05v5_1in8.spice]])"
}
V {}
S {}
E {}
L 4 -100 -60 80 -60 {}
L 4 -100 80 80 80 {}
L 4 -100 -60 -100 80 {}
L 4 80 -60 80 80 {}
L 4 -80 0 -60 0 {}
L 4 -60 -17.5 -60 17.5 {}
L 4 -60 -7.5 -40 -27.5 {}
L 4 -40 -27.5 -40 -30 {}
L 4 -60 7.5 -40 27.5 {}
L 4 -40 27.5 -40 30 {}
P 4 4 -57 -10.5 -48.5 -14 -53.5 -19 -57 -10.5 {fill=true}
L 4 0 0 20 0 {}
L 4 20 -17.5 20 17.5 {}
L 4 20 -7.5 40 -27.5 {}
L 4 40 -27.5 40 -30 {}
L 4 20 7.5 40 27.5 {}
L 4 40 27.5 40 30 {}
P 4 4 23 -10.5 31.5 -14 26.5 -19 23 -10.5 {fill=true}
T {1} -30 0 0 0 0.15 0.15 {vcenter=true}
T {8} 50 0 0 0 0.15 0.15 {vcenter=true}
L 4 -100 0 -80 0 {}
L 4 -90 0 -90 40 {}
L 4 -90 40 -20 40 {}
L 4 -20 40 -20 0 {}
L 4 -20 0 0 0 {}
A 4 -90 0 2.5 0 360 {fill=true}
L 4 -40 -30 -40 -60 {}
L 4 40 -30 40 -60 {}
L 4 -40 30 -40 60 {}
L 4 40 30 40 60 {}
L 4 -40 60 40 60 {}
L 4 0 60 0 80 {}
A 4 0 60 2.5 0 360 {fill=true}
B 5 -42.5 -82.5 -37.5 -77.5 {name=E1 dir=inout}
L 4 -40 -80 -40 -60 {}
T {E1} -36 -58 0 0 0.15 0.15 {layer=7}
B 5 37.5 -82.5 42.5 -77.5 {name=E8 dir=inout}
L 4 40 -80 40 -60 {}
T {E8} 44 -58 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -2.5 -117.5 2.5 {name=B dir=inout}
L 4 -120 0 -100 0 {}
T {B} -96 -12 0 0 0.15 0.15 {layer=7}
B 5 -2.5 97.5 2.5 102.5 {name=C dir=inout}
L 4 0 100 0 80 {}
T {C} 4 68 0 0 0.15 0.15 {layer=7}
T {@symname} 8 86 0 0 0.2 0.2 {}
T {@name} -100 -84 0 0 0.2 0.2 {}
