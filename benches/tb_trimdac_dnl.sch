v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_trimdac_dnl: the 64 codes of trimdac in one .dc sweep of the code source VCODE (0 to 63, step 1); bit k of the code drives b[k] at 0 or vdd (B0 to B5)} 40 -900 0 0 0.4 0.4 {}
T {iout_p and iout_n held at 1.80 V (VP, VN); ibias from IBIAS at Iu (blocks/trimdac/sizes.tcl, trimdac::size(iu); D0 is one unit)} 40 -860 0 0 0.3 0.3 {}
T {idiff = I(iout_p) - I(iout_n), the currents into the DAC's pins, written to dnl_codes.txt (code, idiff in A); tools/dnl.py reads it (dnl_min_lsb, inl_abs_lsb). A full-scale span under 100 nA ends the run with no file} 40 -830 0 0 0.3 0.3 {}
C {trimdac.sym} 600 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 740 -440 0 1 {name=p1 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 740 -360 0 1 {name=p2 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 460 -520 0 0 {name=p3 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 460 -480 0 0 {name=p4 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 460 -440 0 0 {name=p5 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 460 -400 0 0 {name=p6 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 460 -360 0 0 {name=p7 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 460 -320 0 0 {name=p8 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 460 -280 0 0 {name=p9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 600 -580 1 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -220 3 0 {name=p11 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VP value=1.8}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p13 sig_type=std_logic lab=iout_p}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=VN value=1.8}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p14 sig_type=std_logic lab=iout_n}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/isource.sym} 460 -150 0 0 {name=IBIAS value=tcleval($trimdac::size(iu))}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 0 {name=p16 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 580 -150 0 0 {name=VCODE value=0}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p17 sig_type=std_logic lab=code}
C {devices/gnd.sym} 580 -120 0 0 {name=l4 lab=GND}
C {devices/bsource.sym} 700 -150 0 0 {name=B0 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 1) - 2 * floor((V(code) + 0.5) / 2))'" m=1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=p18 sig_type=std_logic lab=b0}
C {devices/gnd.sym} 700 -120 0 0 {name=l5 lab=GND}
C {devices/bsource.sym} 820 -150 0 0 {name=B1 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 2) - 2 * floor((V(code) + 0.5) / 4))'" m=1}
C {devices/lab_pin.sym} 820 -180 0 0 {name=p19 sig_type=std_logic lab=b1}
C {devices/gnd.sym} 820 -120 0 0 {name=l6 lab=GND}
C {devices/bsource.sym} 940 -150 0 0 {name=B2 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 4) - 2 * floor((V(code) + 0.5) / 8))'" m=1}
C {devices/lab_pin.sym} 940 -180 0 0 {name=p20 sig_type=std_logic lab=b2}
C {devices/gnd.sym} 940 -120 0 0 {name=l7 lab=GND}
C {devices/bsource.sym} 1060 -150 0 0 {name=B3 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 8) - 2 * floor((V(code) + 0.5) / 16))'" m=1}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=p21 sig_type=std_logic lab=b3}
C {devices/gnd.sym} 1060 -120 0 0 {name=l8 lab=GND}
C {devices/bsource.sym} 1180 -150 0 0 {name=B4 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 16) - 2 * floor((V(code) + 0.5) / 32))'" m=1}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=p22 sig_type=std_logic lab=b4}
C {devices/gnd.sym} 1180 -120 0 0 {name=l9 lab=GND}
C {devices/bsource.sym} 1300 -150 0 0 {name=B5 VAR=V FUNC="'vdd * (floor((V(code) + 0.5) / 32) - 2 * floor((V(code) + 0.5) / 64))'" m=1}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=p23 sig_type=std_logic lab=b5}
C {devices/gnd.sym} 1300 -120 0 0 {name=l10 lab=GND}
C {devices/code_shown.sym} 1300 -700 0 0 {name=MEASURE only_toplevel=false value="
.control
dc VCODE 0 63 1
let ip = -i(VP)
let in = -i(VN)
let idiff = ip - in
let isum = ip + in
let span_na = abs(idiff[63] - idiff[0]) * 1e9
if span_na < 100
  echo dut_check: the full-scale span of idiff is under 100 nA - no figure
  quit 1
end
wrdata dnl_codes.txt idiff
let isum_min_na = vecmin(isum) * 1e9
let isum_max_na = vecmax(isum) * 1e9
print span_na isum_min_na isum_max_na
.endc
"}
