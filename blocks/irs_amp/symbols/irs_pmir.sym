v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval([read_data_nonewline [abs_sym_path irs_pmir.spice]])"
}
V {}
S {}
E {}
L 4 -300 -80 300 -80 {}
L 4 -300 220 300 220 {}
L 4 -300 -80 -300 220 {}
L 4 300 -80 300 220 {}
L 4 -280 -30 -280 -17.5 {}
L 4 -280 17.5 -280 30 {}
L 4 -267.5 17.5 -280 17.5 {}
L 4 -272.5 -17.5 -280 -17.5 {}
L 4 -240 0 -247.5 0 {}
L 4 -267.5 -22.5 -267.5 22.5 {}
A 4 -252.5 0 5 -360 360 {}
P 4 4 -272.5 -20 -267.5 -17.5 -272.5 -15 -272.5 -20 {fill=true}
P 4 5 -257.5 15 -257.5 -15 -262.5 -15 -262.5 15 -257.5 15 {}
L 4 -267.5 0 -280 0 {}
T {B} -282.5 -6 0 1 0.15 0.15 {layer=7 vcenter=true}
L 4 -280 30 -280 40 {}
L 4 -280 40 -300 40 {}
L 4 -240 0 -200 0 {}
L 4 -220 60 -220 0 {}
A 4 -220 0 2.5 0 360 {fill=true}
L 4 -160 -30 -160 -17.5 {}
L 4 -160 17.5 -160 30 {}
L 4 -172.5 17.5 -160 17.5 {}
L 4 -167.5 -17.5 -160 -17.5 {}
L 4 -200 0 -192.5 0 {}
L 4 -172.5 -22.5 -172.5 22.5 {}
A 4 -187.5 0 5 180 360 {}
P 4 4 -167.5 -20 -172.5 -17.5 -167.5 -15 -167.5 -20 {fill=true}
P 4 5 -182.5 15 -182.5 -15 -177.5 -15 -177.5 15 -182.5 15 {}
L 4 -172.5 0 -160 0 {}
T {B} -157.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -160 30 -160 200 {}
L 4 -160 200 300 200 {}
L 4 -100 -30 -100 -17.5 {}
L 4 -100 17.5 -100 30 {}
L 4 -112.5 17.5 -100 17.5 {}
L 4 -107.5 -17.5 -100 -17.5 {}
L 4 -140 0 -132.5 0 {}
L 4 -112.5 -22.5 -112.5 22.5 {}
A 4 -127.5 0 5 180 360 {}
P 4 4 -107.5 -20 -112.5 -17.5 -107.5 -15 -107.5 -20 {fill=true}
P 4 5 -122.5 15 -122.5 -15 -117.5 -15 -117.5 15 -122.5 15 {}
L 4 -112.5 0 -100 0 {}
T {B} -97.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -140 60 -140 0 {}
A 4 -140 60 2.5 0 360 {fill=true}
L 4 -100 30 -100 180 {}
L 4 -100 180 300 180 {}
L 4 -40 -30 -40 -17.5 {}
L 4 -40 17.5 -40 30 {}
L 4 -52.5 17.5 -40 17.5 {}
L 4 -47.5 -17.5 -40 -17.5 {}
L 4 -80 0 -72.5 0 {}
L 4 -52.5 -22.5 -52.5 22.5 {}
A 4 -67.5 0 5 180 360 {}
P 4 4 -47.5 -20 -52.5 -17.5 -47.5 -15 -47.5 -20 {fill=true}
P 4 5 -62.5 15 -62.5 -15 -57.5 -15 -57.5 15 -62.5 15 {}
L 4 -52.5 0 -40 0 {}
T {B} -37.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -80 60 -80 0 {}
A 4 -80 60 2.5 0 360 {fill=true}
L 4 -40 30 -40 160 {}
L 4 -40 160 300 160 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 17.5 20 17.5 {}
L 4 12.5 -17.5 20 -17.5 {}
L 4 -20 0 -12.5 0 {}
L 4 7.5 -22.5 7.5 22.5 {}
A 4 -7.5 0 5 180 360 {}
P 4 4 12.5 -20 7.5 -17.5 12.5 -15 12.5 -20 {fill=true}
P 4 5 -2.5 15 -2.5 -15 2.5 -15 2.5 15 -2.5 15 {}
L 4 7.5 0 20 0 {}
T {B} 22.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 -20 60 -20 0 {}
A 4 -20 60 2.5 0 360 {fill=true}
L 4 20 30 20 140 {}
L 4 20 140 300 140 {}
L 4 80 -30 80 -17.5 {}
L 4 80 17.5 80 30 {}
L 4 67.5 17.5 80 17.5 {}
L 4 72.5 -17.5 80 -17.5 {}
L 4 40 0 47.5 0 {}
L 4 67.5 -22.5 67.5 22.5 {}
A 4 52.5 0 5 180 360 {}
P 4 4 72.5 -20 67.5 -17.5 72.5 -15 72.5 -20 {fill=true}
P 4 5 57.5 15 57.5 -15 62.5 -15 62.5 15 57.5 15 {}
L 4 67.5 0 80 0 {}
T {B} 82.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 40 60 40 0 {}
A 4 40 60 2.5 0 360 {fill=true}
L 4 80 30 80 120 {}
L 4 80 120 300 120 {}
L 4 140 -30 140 -17.5 {}
L 4 140 17.5 140 30 {}
L 4 127.5 17.5 140 17.5 {}
L 4 132.5 -17.5 140 -17.5 {}
L 4 100 0 107.5 0 {}
L 4 127.5 -22.5 127.5 22.5 {}
A 4 112.5 0 5 180 360 {}
P 4 4 132.5 -20 127.5 -17.5 132.5 -15 132.5 -20 {fill=true}
P 4 5 117.5 15 117.5 -15 122.5 -15 122.5 15 117.5 15 {}
L 4 127.5 0 140 0 {}
T {B} 142.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 100 60 100 0 {}
A 4 100 60 2.5 0 360 {fill=true}
L 4 140 30 140 100 {}
L 4 140 100 300 100 {}
L 4 200 -30 200 -17.5 {}
L 4 200 17.5 200 30 {}
L 4 187.5 17.5 200 17.5 {}
L 4 192.5 -17.5 200 -17.5 {}
L 4 160 0 167.5 0 {}
L 4 187.5 -22.5 187.5 22.5 {}
A 4 172.5 0 5 180 360 {}
P 4 4 192.5 -20 187.5 -17.5 192.5 -15 192.5 -20 {fill=true}
P 4 5 177.5 15 177.5 -15 182.5 -15 182.5 15 177.5 15 {}
L 4 187.5 0 200 0 {}
T {B} 202.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 160 60 160 0 {}
A 4 160 60 2.5 0 360 {fill=true}
L 4 200 30 200 80 {}
L 4 200 80 300 80 {}
L 4 260 -30 260 -17.5 {}
L 4 260 17.5 260 30 {}
L 4 247.5 17.5 260 17.5 {}
L 4 252.5 -17.5 260 -17.5 {}
L 4 220 0 227.5 0 {}
L 4 247.5 -22.5 247.5 22.5 {}
A 4 232.5 0 5 180 360 {}
P 4 4 252.5 -20 247.5 -17.5 252.5 -15 252.5 -20 {fill=true}
P 4 5 237.5 15 237.5 -15 242.5 -15 242.5 15 237.5 15 {}
L 4 247.5 0 260 0 {}
T {B} 262.5 -6 0 0 0.15 0.15 {layer=7 vcenter=true}
L 4 220 60 220 0 {}
L 4 260 30 260 40 {}
L 4 260 40 300 40 {}
L 4 -300 60 220 60 {}
A 4 -220 60 2.5 0 360 {fill=true}
L 4 -280 -30 -280 -60 {}
L 4 -160 -30 -160 -60 {}
L 4 -100 -30 -100 -60 {}
L 4 -40 -30 -40 -60 {}
L 4 20 -30 20 -60 {}
L 4 80 -30 80 -60 {}
L 4 140 -30 140 -60 {}
L 4 200 -30 200 -60 {}
L 4 260 -30 260 -60 {}
A 4 -160 -60 2.5 0 360 {fill=true}
A 4 -100 -60 2.5 0 360 {fill=true}
A 4 -40 -60 2.5 0 360 {fill=true}
A 4 20 -60 2.5 0 360 {fill=true}
A 4 80 -60 2.5 0 360 {fill=true}
A 4 140 -60 2.5 0 360 {fill=true}
A 4 200 -60 2.5 0 360 {fill=true}
L 4 -280 -60 260 -60 {}
L 4 20 -60 20 -80 {}
B 5 -322.5 37.5 -317.5 42.5 {name=D0 dir=inout}
L 4 -320 40 -300 40 {}
T {D0} -296 28 0 0 0.15 0.15 {layer=7}
B 5 317.5 37.5 322.5 42.5 {name=D1 dir=inout}
L 4 320 40 300 40 {}
T {D1} 296 28 0 1 0.15 0.15 {layer=7}
B 5 317.5 77.5 322.5 82.5 {name=D2 dir=inout}
L 4 320 80 300 80 {}
T {D2} 296 68 0 1 0.15 0.15 {layer=7}
B 5 317.5 97.5 322.5 102.5 {name=D3 dir=inout}
L 4 320 100 300 100 {}
T {D3} 296 88 0 1 0.15 0.15 {layer=7}
B 5 317.5 117.5 322.5 122.5 {name=D4 dir=inout}
L 4 320 120 300 120 {}
T {D4} 296 108 0 1 0.15 0.15 {layer=7}
B 5 317.5 137.5 322.5 142.5 {name=D5 dir=inout}
L 4 320 140 300 140 {}
T {D5} 296 128 0 1 0.15 0.15 {layer=7}
B 5 317.5 157.5 322.5 162.5 {name=D6 dir=inout}
L 4 320 160 300 160 {}
T {D6} 296 148 0 1 0.15 0.15 {layer=7}
B 5 317.5 177.5 322.5 182.5 {name=D7 dir=inout}
L 4 320 180 300 180 {}
T {D7} 296 168 0 1 0.15 0.15 {layer=7}
B 5 317.5 197.5 322.5 202.5 {name=D8 dir=inout}
L 4 320 200 300 200 {}
T {D8} 296 188 0 1 0.15 0.15 {layer=7}
B 5 -322.5 57.5 -317.5 62.5 {name=G dir=in}
L 4 -320 60 -300 60 {}
T {G} -296 48 0 0 0.15 0.15 {layer=7}
B 5 17.5 -102.5 22.5 -97.5 {name=S dir=inout}
L 4 20 -100 20 -80 {}
T {S} 24 -78 0 0 0.15 0.15 {layer=7}
B 5 -2.5 237.5 2.5 242.5 {name=B dir=inout}
L 4 0 240 0 220 {}
T {B} 4 208 0 0 0.15 0.15 {layer=7}
T {@symname} 8 226 0 0 0.2 0.2 {}
T {@name} -300 -104 0 0 0.2 0.2 {}
