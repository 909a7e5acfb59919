v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_res_gain: sic::resarray gain network point, -groups \{R1 9 R2 18 D 2\} -connect \{R1 3s\}, res_high_po_1p41, -l 4} 40 -600 0 0 0.4 0.4 {}
T {Both groups from VDD/2, where the gain network sits (the VOCM of irs_amp); 50 mV across each unit (R1: 3 strings of 3, 0.15 V; R2: 18 in series, 0.9 V); SUB at 0 V} 40 -560 0 0 0.3 0.3 {}
T {From the call: R1 = 3 strings of 3 units in parallel = 1 unit; R2 = 18 units in series. ratio_err_pct = |(R2/R1) / 18 - 1| x 100} 40 -530 0 0 0.3 0.3 {}
C {res_gain.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p1 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 480 -360 0 1 {name=p2 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 320 -320 0 0 {name=p3 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 480 -320 0 1 {name=p4 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 400 -260 3 0 {name=p5 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=V1 value=\{vdd/2+0.15\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p6 sig_type=std_logic lab=r1a}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VM1 value=\{vdd/2\}}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p7 sig_type=std_logic lab=r1b}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=V2 value=\{vdd/2+0.9\}}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p8 sig_type=std_logic lab=r2a}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 460 -150 0 0 {name=VM2 value=\{vdd/2\}}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p9 sig_type=std_logic lab=r2b}
C {devices/gnd.sym} 460 -120 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} 700 -320 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let r1_ohm = -0.15 / i(V1)
let r2_ohm = -0.9 / i(V2)
let ratio = r2_ohm / r1_ohm
let ratio_err_pct = abs(ratio / 18 - 1) * 100
print r1_ohm r2_ohm ratio ratio_err_pct
.endc
"}
