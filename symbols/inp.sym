v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path inp.spice]])"
}
V {}
S {}
E {}
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=DA dir=inout}
L 4 -150 -20 -130 -20 {}
T {DA} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=DB dir=inout}
L 4 130 -20 150 -20 {}
T {DB} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=GA dir=inout}
L 4 -150 0 -130 0 {}
T {GA} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=GB dir=inout}
L 4 130 0 150 0 {}
T {GB} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=S dir=inout}
L 4 -150 20 -130 20 {}
T {S} -125 16 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=B dir=inout}
L 4 130 20 150 20 {}
T {B} 125 16 0 1 0.2 0.2 {}
T {@symname} -60 45 0 0 0.3 0.3 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
