v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {netlist case: one placed symbol of the library (ghost.sym, whose ghost.spice does not exist)} 0 -200 0 0 0.3 0.3 {}
C {ghost.sym} 300 -100 0 0 {name=x1}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l2 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 450 -100 0 1 {name=l4 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 150 -80 0 0 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 450 -80 0 1 {name=l6 sig_type=std_logic lab=vdd}
