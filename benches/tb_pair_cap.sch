v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_pair_cap: capacitance of each matched net of the sic::pair reference point (inp), on the extracted cell} 40 -640 0 0 0.4 0.4 {}
T {Bias as tb_pair: S and B at VDD, GA and GB at VDD - 1.4 V, DA and DB at 1.0 V. One AC run per net: 1 V AC on that net, every other net at AC ground} 40 -600 0 0 0.3 0.3 {}
T {C(net) = -Im(I) / (2 pi f) at f = 1 MHz, I the AC current into the source's + terminal; devices and wiring included} 40 -570 0 0 0.3 0.3 {}
T {sym_pct = the larger of |C(GA) / C(GB) - 1| and |C(DA) / C(DB) - 1|, x 100} 40 -540 0 0 0.3 0.3 {}
C {inp.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -300 0 1 {name=p1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 500 -280 0 1 {name=p2 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 300 -360 0 0 {name=p3 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 300 -320 0 0 {name=p4 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 400 -440 1 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -240 3 0 {name=p6 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VGA value="\{vdd-1.4\} AC 0"}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p8 sig_type=std_logic lab=ga}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=VGB value="\{vdd-1.4\} AC 0"}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p9 sig_type=std_logic lab=gb}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 460 -150 0 0 {name=VDA value="1.0 AC 0"}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p10 sig_type=std_logic lab=da}
C {devices/gnd.sym} 460 -120 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 580 -150 0 0 {name=VDB value="1.0 AC 0"}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p11 sig_type=std_logic lab=db}
C {devices/gnd.sym} 580 -120 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 700 -320 0 0 {name=MEASURE only_toplevel=false value="
.control
op
* one AC run per net; the plot of each run is kept by name
alter @VGA[acmag] = 1
ac lin 1 1e6 1e6
set p_ga = $curplot
alter @VGA[acmag] = 0
alter @VGB[acmag] = 1
ac lin 1 1e6 1e6
set p_gb = $curplot
alter @VGB[acmag] = 0
alter @VDA[acmag] = 1
ac lin 1 1e6 1e6
set p_da = $curplot
alter @VDA[acmag] = 0
alter @VDB[acmag] = 1
ac lin 1 1e6 1e6
set p_db = $curplot
let ga_ff = -imag(\{$p_ga\}.vga#branch) / (2 * pi * 1e6) * 1e15
let gb_ff = -imag(\{$p_gb\}.vgb#branch) / (2 * pi * 1e6) * 1e15
let da_ff = -imag(\{$p_da\}.vda#branch) / (2 * pi * 1e6) * 1e15
let db_ff = -imag(\{$p_db\}.vdb#branch) / (2 * pi * 1e6) * 1e15
* a net that reads no capacitance (an empty or missing cell) ends the run with no figure
let positive = (ga_ff gt 0) and (gb_ff gt 0) and (da_ff gt 0) and (db_ff gt 0)
if positive
  let gate_sym_pct = abs(ga_ff / gb_ff - 1) * 100
  let drain_sym_pct = abs(da_ff / db_ff - 1) * 100
  let sym_pct = gate_sym_pct
  if drain_sym_pct > sym_pct
    let sym_pct = drain_sym_pct
  end
  print ga_ff gb_ff da_ff db_ff gate_sym_pct drain_sym_pct sym_pct
else
  echo tb_pair_cap: no figure: a net reads no capacitance
  quit 1
end
.endc
"}
