v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_trimdac_unit: gm/Id of trimdac's output units at their operating point: code 0 (b0 to b5 at 0 V, all 63 output units on iout_n), iout_p and iout_n at 1.80 V} 40 -900 0 0 0.4 0.4 {}
T {ibias = Iu (IBIAS) plus 0.01 Iu (IBX), then IBX set to 0: gm_id = ln(isum(1.01 Iu) / isum(Iu)) / (V(ibias)(1.01 Iu) - V(ibias)(Iu)), isum the current into iout_p and iout_n} 40 -860 0 0 0.3 0.3 {}
T {No row reads it: the sizing at -40 C (design review DR-9) takes gm_id from it} 40 -830 0 0 0.3 0.3 {}
C {trimdac.sym} 600 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 740 -440 0 1 {name=p1 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 740 -360 0 1 {name=p2 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 460 -520 0 0 {name=p3 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 -480 0 0 {name=p4 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 -440 0 0 {name=p5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 -400 0 0 {name=p6 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 -360 0 0 {name=p7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 460 -320 0 0 {name=p8 sig_type=std_logic lab=GND}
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
C {devices/isource.sym} 580 -150 0 0 {name=IBX value=tcleval('0.01*$trimdac::size(iu)')}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -120 0 0 {name=p18 sig_type=std_logic lab=ibias}
C {devices/code_shown.sym} 1300 -700 0 0 {name=MEASURE only_toplevel=false value="
.control
op
set p = $curplot
setplot const
let vg_hi = \{$p\}.v(ibias)
let isum_hi = -\{$p\}.i(VP) - \{$p\}.i(VN)
alter IBX dc = 0
op
set p = $curplot
setplot const
let vg = \{$p\}.v(ibias)
let isum = -\{$p\}.i(VP) - \{$p\}.i(VN)
if not (isum > 1e-9)
  echo dut_check: the output units carry under 1 nA - no figure
  quit 1
end
let gm_id = ln(isum_hi / isum) / (vg_hi - vg)
let iu_out_na = isum / 63 * 1e9
print gm_id vg iu_out_na
.endc
"}
