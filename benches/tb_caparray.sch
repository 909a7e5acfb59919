v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_caparray: sic::caparray reference point, -unit 10x10 -groups \{C 4 D 2\}, wiring included} 40 -600 0 0 0.4 0.4 {}
T {C(group) and C(kit MIM 10 x 10 um) from the imaginary part of the current at 1 MHz, 1 V AC; BOT and the kit device's lower plate at VDD/2 (AC ground), as a sampling capacitor sits} 40 -560 0 0 0.3 0.3 {}
T {ratio_err_pct = |C(C) / (4 x C(kit MIM)) - 1| x 100, the 4 units from the call} 40 -530 0 0 0.3 0.3 {}
C {caparray_cap_mim_m3_1_10x10_C_4_D_2_r1.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=p1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 480 -300 0 1 {name=p2 sig_type=std_logic lab=vmid}
C {devices/vsource.sym} 100 -150 0 0 {name=VC value="\{vdd/2\} AC 1"}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p3 sig_type=std_logic lab=c}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VR value="\{vdd/2\} AC 1"}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p4 sig_type=std_logic lab=cref}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -150 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p5 sig_type=std_logic lab=cref}
C {devices/lab_pin.sym} 340 -120 0 0 {name=p6 sig_type=std_logic lab=vmid}
C {devices/vsource.sym} 460 -150 0 0 {name=VMID value=\{vdd/2\}}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p7 sig_type=std_logic lab=vmid}
C {devices/gnd.sym} 460 -120 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} 700 -320 0 0 {name=MEASURE only_toplevel=false value="
.control
ac lin 1 1e6 1e6
let c_group_ff = abs(imag(i(VC))) / (2 * pi * 1e6) * 1e15
let c_unit_kit_ff = abs(imag(i(VR))) / (2 * pi * 1e6) * 1e15
let ratio_err_pct = abs(c_group_ff / (4 * c_unit_kit_ff) - 1) * 100
print c_group_ff c_unit_kit_ff ratio_err_pct
.endc
"}
