v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror: sic::mirror reference point, -ratio \{1 1 4\}: D0 diode-connected on Iref = 20 uA; D1, D2 held at V(D0)} 40 -600 0 0 0.4 0.4 {}
T {ratio_err_pct = largest |I(Dk) / (ratio_k x Iref) - 1| x 100, ratio_k from the call: 1 for D1, 4 for D2} 40 -560 0 0 0.3 0.3 {}
C {mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 260 -380 0 0 {name=p1 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 540 -420 0 1 {name=p2 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 -380 0 1 {name=p3 sig_type=std_logic lab=d2}
N 260 -400 260 -380 {lab=d0}
C {devices/lab_pin.sym} 420 -240 3 0 {name=p5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 -460 1 0 {name=p6 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/isource.sym} 220 -150 0 0 {name=IREF value=20u}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -120 0 0 {name=p9 sig_type=std_logic lab=ir}
C {devices/vsource.sym} 340 -150 0 0 {name=VM0 value=0}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p10 sig_type=std_logic lab=ir}
C {devices/lab_pin.sym} 340 -120 0 0 {name=p11 sig_type=std_logic lab=d0}
C {devices/vcvs.sym} 480 -150 0 0 {name=E1 value=1}
C {devices/lab_pin.sym} 480 -180 0 0 {name=p12 sig_type=std_logic lab=d1e}
C {devices/lab_pin.sym} 480 -120 0 0 {name=p13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 440 -170 0 0 {name=p14 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 440 -130 0 0 {name=p15 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 580 -150 0 0 {name=VM1 value=0}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p16 sig_type=std_logic lab=d1e}
C {devices/lab_pin.sym} 580 -120 0 0 {name=p17 sig_type=std_logic lab=d1}
C {devices/vcvs.sym} 720 -150 0 0 {name=E2 value=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=p18 sig_type=std_logic lab=d2e}
C {devices/lab_pin.sym} 720 -120 0 0 {name=p19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 -170 0 0 {name=p20 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 680 -130 0 0 {name=p21 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 820 -150 0 0 {name=VM2 value=0}
C {devices/lab_pin.sym} 820 -180 0 0 {name=p22 sig_type=std_logic lab=d2e}
C {devices/lab_pin.sym} 820 -120 0 0 {name=p23 sig_type=std_logic lab=d2}
C {devices/code_shown.sym} 900 -320 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let iref = i(VM0)
let iref_ua = iref * 1e6
let err_1_pct = abs(i(VM1) / (1 * iref) - 1) * 100
let err_2_pct = abs(i(VM2) / (4 * iref) - 1) * 100
let ratio_err_pct = err_1_pct
if err_2_pct > ratio_err_pct
  let ratio_err_pct = err_2_pct
end
let vd0 = v(d0)
print iref_ua vd0 err_1_pct err_2_pct ratio_err_pct
.endc
"}
