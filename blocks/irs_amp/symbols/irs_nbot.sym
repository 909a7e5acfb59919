v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_nbot.spice]])"
}
V {}
S {}
E {}
L 4 -80 -80 100 -80 {}
L 4 -80 80 100 80 {}
L 4 -80 -80 -80 80 {}
L 4 100 -80 100 80 {}
L 4 -60 -30 -60 -17.5 {}
L 4 -60 17.5 -60 30 {}
L 4 -47.5 -17.5 -60 -17.5 {}
L 4 -47.5 17.5 -55 17.5 {}
L 4 -47.5 -22.5 -47.5 22.5 {}
L 4 -20 0 -37.5 0 {}
P 4 4 -55 15 -60 17.5 -55 20 -55 15 {fill=true}
P 4 5 -37.5 15 -37.5 -15 -42.5 -15 -42.5 15 -37.5 15 {}
L 4 -47.5 0 -60 0 {}
T {B} -62.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -60 -30 -60 -40 {}
L 4 -60 -40 -80 -40 {}
L 4 -20 0 20 0 {}
L 4 0 -60 0 0 {}
A 4 0 0 2.5 0 360 {fill=true}
L 4 60 -30 60 -17.5 {}
L 4 60 17.5 60 30 {}
L 4 47.5 -17.5 60 -17.5 {}
L 4 47.5 17.5 55 17.5 {}
L 4 47.5 -22.5 47.5 22.5 {}
L 4 20 0 37.5 0 {}
P 4 4 55 15 60 17.5 55 20 55 15 {fill=true}
P 4 5 37.5 15 37.5 -15 42.5 -15 42.5 15 37.5 15 {}
L 4 47.5 0 60 0 {}
T {B} 62.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 60 -30 60 -40 {}
L 4 60 -40 100 -40 {}
L 4 -80 -60 0 -60 {}
L 4 -60 30 -60 60 {}
L 4 60 30 60 60 {}
L 4 -60 60 60 60 {}
L 4 0 60 0 80 {}
A 4 0 60 2.5 0 360 {fill=true}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D0 dir=inout}
L 4 -100 -40 -80 -40 {}
T {D0} -76 -52 0 0 0.15 0.15 {layer=7}
B 5 117.5 -42.5 122.5 -37.5 {name=D1 dir=inout}
L 4 120 -40 100 -40 {}
T {D1} 96 -52 0 1 0.15 0.15 {layer=7}
B 5 -102.5 -62.5 -97.5 -57.5 {name=G dir=in}
L 4 -100 -60 -80 -60 {}
T {G} -76 -72 0 0 0.15 0.15 {layer=7}
B 5 -2.5 97.5 2.5 102.5 {name=S dir=inout}
L 4 0 100 0 80 {}
T {S} 4 68 0 0 0.15 0.15 {layer=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=B dir=inout}
L 4 0 -100 0 -80 {}
T {B} 4 -78 0 0 0.15 0.15 {layer=7}
T {@symname} 8 86 0 0 0.2 0.2 {}
T {@name} -80 -104 0 0 0.2 0.2 {}
