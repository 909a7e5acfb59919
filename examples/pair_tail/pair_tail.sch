v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_tail: the reference pfet pair in its guard ring, its tail the 2-unit output of a pfet 1:2 mirror} 0 -500 0 0 0.4 0.4 {}
T {IB: draw Iref out of the mirror's reference; the tail carries 2 Iref. LVS against examples/pair_tail/layout.tcl} 0 -460 0 0 0.3 0.3 {}
C {pt_ring.sym} 300 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l3 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l4 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 300 -420 1 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 -180 3 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -180 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {pt_tail.sym} 300 40 0 0 {name=x2}
C {devices/lab_pin.sym} 200 80 0 0 {name=l8 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 420 80 0 1 {name=l9 sig_type=std_logic lab=tail}
N 200 80 200 100 {lab=IB}
C {devices/lab_pin.sym} 300 -60 1 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 140 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 700 -300 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} 700 -270 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} 700 -240 0 0 {name=p3 lab=GA}
C {devices/iopin.sym} 700 -210 0 0 {name=p4 lab=GB}
C {devices/iopin.sym} 700 -180 0 0 {name=p5 lab=IB}
C {devices/iopin.sym} 700 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 700 -120 0 0 {name=p7 lab=VSS}
