v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_vocm.spice]])"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -60 -20 -20 -20 {}
P 4 10 -20 -20 -17.5 -26 -12.5 -14 -7.5 -26 -2.5 -14 2.5 -26 7.5 -14 12.5 -26 17.5 -14 20 -20 {}
L 4 20 -20 60 -20 {}
T {VA} 0 -34 0 0 0.15 0.15 {hcenter=true vcenter=true}
L 4 -60 20 -20 20 {}
P 4 10 -20 20 -17.5 14 -12.5 26 -7.5 14 -2.5 26 2.5 14 7.5 26 12.5 14 17.5 26 20 20 {}
L 4 20 20 60 20 {}
T {VB} 0 6 0 0 0.15 0.15 {hcenter=true vcenter=true}
L 4 -50 -50 50 -50 {dash=3}
L 4 -50 40 50 40 {dash=3}
L 4 -50 -50 -50 40 {dash=3}
L 4 50 -50 50 40 {dash=3}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VA_A dir=inout}
L 4 -80 -20 -60 -20 {}
T {VA_A} -56 -32 0 0 0.15 0.15 {layer=7}
B 5 77.5 -22.5 82.5 -17.5 {name=VA_B dir=inout}
L 4 80 -20 60 -20 {}
T {VA_B} 56 -32 0 1 0.15 0.15 {layer=7}
B 5 -82.5 17.5 -77.5 22.5 {name=VB_A dir=inout}
L 4 -80 20 -60 20 {}
T {VB_A} -56 8 0 0 0.15 0.15 {layer=7}
B 5 77.5 17.5 82.5 22.5 {name=VB_B dir=inout}
L 4 80 20 60 20 {}
T {VB_B} 56 8 0 1 0.15 0.15 {layer=7}
B 5 -2.5 77.5 2.5 82.5 {name=SUB dir=inout}
L 4 0 80 0 60 {}
T {SUB} 4 48 0 0 0.15 0.15 {layer=7}
T {@symname} 8 66 0 0 0.2 0.2 {}
T {@name} -60 -84 0 0 0.2 0.2 {}
