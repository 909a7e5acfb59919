v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_gain.spice]])"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -60 -40 -20 -40 {}
P 4 10 -20 -40 -17.5 -46 -12.5 -34 -7.5 -46 -2.5 -34 2.5 -46 7.5 -34 12.5 -46 17.5 -34 20 -40 {}
L 4 20 -40 60 -40 {}
T {R1} 0 -54 0 0 0.15 0.15 {hcenter=true vcenter=true}
L 4 -60 0 -20 0 {}
P 4 10 -20 0 -17.5 -6 -12.5 6 -7.5 -6 -2.5 6 2.5 -6 7.5 6 12.5 -6 17.5 6 20 0 {}
L 4 20 0 60 0 {}
T {R2A} 0 -14 0 0 0.15 0.15 {hcenter=true vcenter=true}
L 4 -60 40 -20 40 {}
P 4 10 -20 40 -17.5 34 -12.5 46 -7.5 34 -2.5 46 2.5 34 7.5 46 12.5 34 17.5 46 20 40 {}
L 4 20 40 60 40 {}
T {R2B} 0 26 0 0 0.15 0.15 {hcenter=true vcenter=true}
L 4 -50 -70 50 -70 {dash=3}
L 4 -50 60 50 60 {dash=3}
L 4 -50 -70 -50 60 {dash=3}
L 4 50 -70 50 60 {dash=3}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=R1_A dir=inout}
L 4 -80 -40 -60 -40 {}
T {R1_A} -56 -52 0 0 0.15 0.15 {layer=7}
B 5 77.5 -42.5 82.5 -37.5 {name=R1_B dir=inout}
L 4 80 -40 60 -40 {}
T {R1_B} 56 -52 0 1 0.15 0.15 {layer=7}
B 5 -82.5 -2.5 -77.5 2.5 {name=R2A_A dir=inout}
L 4 -80 0 -60 0 {}
T {R2A_A} -56 -12 0 0 0.15 0.15 {layer=7}
B 5 77.5 -2.5 82.5 2.5 {name=R2A_B dir=inout}
L 4 80 0 60 0 {}
T {R2A_B} 56 -12 0 1 0.15 0.15 {layer=7}
B 5 -82.5 37.5 -77.5 42.5 {name=R2B_A dir=inout}
L 4 -80 40 -60 40 {}
T {R2B_A} -56 28 0 0 0.15 0.15 {layer=7}
B 5 77.5 37.5 82.5 42.5 {name=R2B_B dir=inout}
L 4 80 40 60 40 {}
T {R2B_B} 56 28 0 1 0.15 0.15 {layer=7}
B 5 -2.5 97.5 2.5 102.5 {name=SUB dir=inout}
L 4 0 100 0 80 {}
T {SUB} 4 68 0 0 0.15 0.15 {layer=7}
T {@symname} 8 86 0 0 0.2 0.2 {}
T {@name} -60 -104 0 0 0.2 0.2 {}
