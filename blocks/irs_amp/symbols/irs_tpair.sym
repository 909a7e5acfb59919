v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_tpair.spice]])"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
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
B 5 97.5 -62.5 102.5 -57.5 {name=DA dir=inout}
L 4 100 -60 80 -60 {}
T {DA} 76 -72 0 1 0.15 0.15 {layer=7}
B 5 97.5 -42.5 102.5 -37.5 {name=DB dir=inout}
L 4 100 -40 80 -40 {}
T {DB} 76 -52 0 1 0.15 0.15 {layer=7}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GA dir=in}
L 4 -100 -20 -80 -20 {}
T {GA} -76 -32 0 0 0.15 0.15 {layer=7}
B 5 -102.5 17.5 -97.5 22.5 {name=GB dir=in}
L 4 -100 20 -80 20 {}
T {GB} -76 8 0 0 0.15 0.15 {layer=7}
B 5 -2.5 97.5 2.5 102.5 {name=S dir=inout}
L 4 0 100 0 80 {}
T {S} 4 68 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=B dir=inout}
L 4 0 -100 0 -80 {}
T {B} 4 -78 0 0 0.15 0.15 {layer=7}
T {@symname} 8 86 0 0 0.2 0.2 {}
T {@name} -80 -104 0 0 0.2 0.2 {}
