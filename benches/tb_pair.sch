v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_pair: sic::pair reference point (inp), both halves at one gate and one drain voltage} 40 -560 0 0 0.4 0.4 {}
T {imbalance_pct = |I(A)/I(B) - 1| x 100; expected 0: the call gives both halves -nf 8 of -w 4 -l 1} 40 -520 0 0 0.3 0.3 {}
C {inp.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -300 0 1 {name=p1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 500 -280 0 1 {name=p2 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 300 -360 0 0 {name=p3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 300 -320 0 0 {name=p4 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 400 -440 1 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -240 3 0 {name=p6 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VG value=\{vdd-1.4\}}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p8 sig_type=std_logic lab=g}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=VD value=1.0}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p9 sig_type=std_logic lab=dd}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/ammeter.sym} 460 -150 0 0 {name=VMA}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p10 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 460 -120 0 0 {name=p11 sig_type=std_logic lab=da}
C {devices/ammeter.sym} 580 -150 0 0 {name=VMB}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p12 sig_type=std_logic lab=dd}
C {devices/lab_pin.sym} 580 -120 0 0 {name=p13 sig_type=std_logic lab=db}
C {devices/code_shown.sym} 700 -300 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let id_a_ua = abs(i(VMA)) * 1e6
let id_b_ua = abs(i(VMB)) * 1e6
let imbalance_pct = abs(i(VMA) / i(VMB) - 1) * 100
print id_a_ua id_b_ua imbalance_pct
.endc
"}
