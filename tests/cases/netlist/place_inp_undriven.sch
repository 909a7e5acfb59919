v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {netlist case: symbols/inp.sym with its gates (pins dir=in) on labels alone: nothing drives them, and xschem stops (undriven node)} 0 -200 0 0 0.3 0.3 {}
C {inp.sym} 300 -100 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l2 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 200 -80 0 0 {name=l4 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 300 -200 1 0 {name=l5 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 300 0 3 0 {name=l6 sig_type=std_logic lab=vdd}
