v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path gr_pair_large.spice]])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -10 -50 -10 -37.5 {}
L 4 -10 -2.5 -10 10 {}
L 4 -22.5 -37.5 -10 -37.5 {}
L 4 -22.5 -2.5 -15 -2.5 {}
L 4 -22.5 -42.5 -22.5 2.5 {}
L 4 -50 -20 -32.5 -20 {}
P 4 4 -15 -5 -10 -2.5 -15 0 -15 -5 {fill=true}
P 4 5 -32.5 -5 -32.5 -35 -27.5 -35 -27.5 -5 -32.5 -5 {}
L 4 -22.5 -20 -10 -20 {}
T {B} -7.5 -26 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 60 -10 60 2.5 {}
L 4 60 37.5 60 50 {}
L 4 47.5 2.5 60 2.5 {}
L 4 47.5 37.5 55 37.5 {}
L 4 47.5 -2.5 47.5 42.5 {}
L 4 20 20 37.5 20 {}
P 4 4 55 35 60 37.5 55 40 55 35 {fill=true}
P 4 5 37.5 35 37.5 5 42.5 5 42.5 35 37.5 35 {}
L 4 47.5 20 60 20 {}
T {B} 62.5 14 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 20 20 {}
L 4 -10 -50 -10 -60 {}
L 4 -10 -60 80 -60 {}
L 4 60 -10 60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -10 10 -10 60 {}
L 4 60 50 60 60 {}
L 4 -10 60 60 60 {}
L 4 0 60 0 80 {}
A 4 0 60 2.5 0 360 {fill=true}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 80 0 100 {}
L 4 -85 -85 85 -85 {dash=3}
L 4 -85 85 85 85 {dash=3}
L 4 -85 -85 -85 85 {dash=3}
L 4 85 -85 85 85 {dash=3}
L 4 -40 -85 -40 -100 {}
B 5 117.5 -62.5 122.5 -57.5 {name=DA dir=inout}
L 4 120 -60 100 -60 {}
T {DA} 96 -72 0 1 0.15 0.15 {layer=7}
B 5 117.5 -42.5 122.5 -37.5 {name=DB dir=inout}
L 4 120 -40 100 -40 {}
T {DB} 96 -52 0 1 0.15 0.15 {layer=7}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GA dir=in}
L 4 -120 -20 -100 -20 {}
T {GA} -96 -32 0 0 0.15 0.15 {layer=7}
B 5 -122.5 17.5 -117.5 22.5 {name=GB dir=in}
L 4 -120 20 -100 20 {}
T {GB} -96 8 0 0 0.15 0.15 {layer=7}
B 5 -2.5 117.5 2.5 122.5 {name=S dir=inout}
L 4 0 120 0 100 {}
T {S} 4 88 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=B dir=inout}
L 4 0 -120 0 -100 {}
T {B} 4 -98 0 0 0.15 0.15 {layer=7}
B 5 -42.5 -122.5 -37.5 -117.5 {name=NWELL dir=inout}
L 4 -40 -120 -40 -100 {}
T {NWELL} -36 -98 0 0 0.15 0.15 {layer=7}
B 5 37.5 -122.5 42.5 -117.5 {name=SH dir=inout}
L 4 40 -120 40 -100 {}
T {SH} 44 -98 0 0 0.15 0.15 {layer=7}
T {@symname} 8 106 0 0 0.2 0.2 {}
T {@name} -100 -124 0 0 0.2 0.2 {}
