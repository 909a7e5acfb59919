v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_resarray: sic::resarray reference point, -groups \{R1 2 R2 20 D 2\}, each group in series} 40 -600 0 0 0.4 0.4 {}
T {Both groups from VDD/2, where the gain network sits (the VOCM of irs_amp); 50 mV a unit across each group (R1: 0.1 V, R2: 1.0 V); SUB at 0 V} 40 -560 0 0 0.3 0.3 {}
T {ratio_err_pct = |(R2/R1) / (20/2) - 1| x 100, the unit counts from the call} 40 -530 0 0 0.3 0.3 {}
C {resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=p1 sig_type=std_logic lab=r1a}
C {devices/lab_pin.sym} 480 -360 0 1 {name=p2 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 320 -320 0 0 {name=p3 sig_type=std_logic lab=r2a}
C {devices/lab_pin.sym} 480 -320 0 1 {name=p4 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 400 -260 3 0 {name=p5 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=V1 value=\{vdd/2+0.1\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p6 sig_type=std_logic lab=r1a}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VM1 value=\{vdd/2\}}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p7 sig_type=std_logic lab=r1b}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=V2 value=\{vdd/2+1.0\}}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p8 sig_type=std_logic lab=r2a}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 460 -150 0 0 {name=VM2 value=\{vdd/2\}}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p9 sig_type=std_logic lab=r2b}
C {devices/gnd.sym} 460 -120 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} 700 -320 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let r1_ohm = -0.1 / i(V1)
let r2_ohm = -1.0 / i(V2)
let r_unit_ohm = r1_ohm / 2
let ratio_err_pct = abs((r2_ohm / r1_ohm) / (20 / 2) - 1) * 100
print r1_ohm r2_ohm r_unit_ohm ratio_err_pct
.endc
"}
