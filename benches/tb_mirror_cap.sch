v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror_cap: capacitance of the drains of the sic::mirror reference point, -ratio \{1 1 4\}, on the extracted cell} 40 -680 0 0 0.4 0.4 {}
T {Bias as tb_mirror: x2 diode-connected on Iref = 20 uA sets V(ref); x1 has G, D0, D1 and D2 at V(ref) through ideal sources, S and B at ground} 40 -640 0 0 0.3 0.3 {}
T {One AC run per drain of x1: 1 V AC on that drain, every other net at AC ground; C(net) = -Im(I) / (2 pi f) at f = 1 MHz, I the AC current of the source, devices and wiring included} 40 -610 0 0 0.3 0.3 {}
T {sym_pct = |C(D0) / C(D1) - 1| x 100: D0 and D1 are the branches of equal unit count (1 unit each); D2 (4 units) is printed only} 40 -580 0 0 0.3 0.3 {}
C {mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 260 -380 0 0 {name=p1 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 540 -420 0 1 {name=p2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 -380 0 1 {name=p3 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 260 -400 0 0 {name=p4 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 420 -240 3 0 {name=p5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 -460 1 0 {name=p6 sig_type=std_logic lab=GND}
C {mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid.sym} 800 -340 0 0 {name=x2}
C {devices/lab_pin.sym} 660 -380 0 0 {name=p7 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 940 -420 0 1 {name=p8 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 940 -380 0 1 {name=p9 sig_type=std_logic lab=ref}
N 660 -400 660 -380 {lab=ref}
C {devices/lab_pin.sym} 820 -240 3 0 {name=p11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 800 -460 1 0 {name=p12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/isource.sym} 220 -150 0 0 {name=IREF value=20u}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -120 0 0 {name=p15 sig_type=std_logic lab=ref}
C {devices/vcvs.sym} 340 -150 0 0 {name=EG value=1}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p16 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 340 -120 0 0 {name=p17 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 300 -170 0 0 {name=p18 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 -130 0 0 {name=p19 sig_type=std_logic lab=GND}
C {devices/vcvs.sym} 460 -150 0 0 {name=ED value=1}
C {devices/lab_pin.sym} 460 -180 0 0 {name=p20 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 460 -120 0 0 {name=p21 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 420 -170 0 0 {name=p22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -130 0 0 {name=p23 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 580 -150 0 0 {name=VD0 value="0 AC 0"}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p24 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 580 -120 0 0 {name=p25 sig_type=std_logic lab=d0}
C {devices/vsource.sym} 700 -150 0 0 {name=VD1 value="0 AC 0"}
C {devices/lab_pin.sym} 700 -180 0 0 {name=p26 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 700 -120 0 0 {name=p27 sig_type=std_logic lab=d1}
C {devices/vsource.sym} 820 -150 0 0 {name=VD2 value="0 AC 0"}
C {devices/lab_pin.sym} 820 -180 0 0 {name=p28 sig_type=std_logic lab=dbias}
C {devices/lab_pin.sym} 820 -120 0 0 {name=p29 sig_type=std_logic lab=d2}
C {devices/code_shown.sym} 1100 -340 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let vref = v(ref)
print vref
* one AC run per drain; the plot of each run is kept by name.
* VDk runs from dbias (+) to dk (-): V(dk) = -1 V AC, C = -Im(I) / (2 pi f) as for a source on dk.
alter @VD0[acmag] = 1
ac lin 1 1e6 1e6
set p_d0 = $curplot
alter @VD0[acmag] = 0
alter @VD1[acmag] = 1
ac lin 1 1e6 1e6
set p_d1 = $curplot
alter @VD1[acmag] = 0
alter @VD2[acmag] = 1
ac lin 1 1e6 1e6
set p_d2 = $curplot
let d0_ff = -imag(\{$p_d0\}.vd0#branch) / (2 * pi * 1e6) * 1e15
let d1_ff = -imag(\{$p_d1\}.vd1#branch) / (2 * pi * 1e6) * 1e15
let d2_ff = -imag(\{$p_d2\}.vd2#branch) / (2 * pi * 1e6) * 1e15
* a drain that reads no capacitance (an empty or missing cell) ends the run with no figure
let positive = (d0_ff gt 0) and (d1_ff gt 0) and (d2_ff gt 0)
if positive
  let sym_pct = abs(d0_ff / d1_ff - 1) * 100
  print d0_ff d1_ff d2_ff sym_pct
else
  echo tb_mirror_cap: no figure: a drain reads no capacitance
  quit 1
end
.endc
"}
