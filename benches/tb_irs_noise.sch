v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_irs_noise: input-referred noise density of irs_amp at 100 kHz, VCM 1.80 V, d = 0, 2 pF from each output to ground} 40 -900 0 0 0.4 0.4 {}
T {.noise of Vod = outp - outn against the source VD of d (Y1 = VCM + d/2, Y2 = VCM - d/2); the bench's sources are ideal and noiseless} 40 -860 0 0 0.3 0.3 {}
T {vn_nv: inoise at 100 kHz in nV/rtHz; vout_nv: onoise of Vod at 100 kHz} 40 -830 0 0 0.3 0.3 {}
T {noise_contrib.txt: every generator's output density (plot noise1), read by tools/noise_contrib.py: a nan or negative generator fails row noise_generators} 40 -800 0 0 0.3 0.3 {}
T {Trim pins iout_p (X1) and iout_n (X2) at zero current: the trim DAC is not placed in the block} 40 -770 0 0 0.3 0.3 {}
C {irs_amp.sym} 600 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 460 -460 0 0 {name=p1 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 460 -420 0 0 {name=p2 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 740 -440 0 1 {name=p3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 -360 0 1 {name=p4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 460 -380 0 0 {name=p5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 460 -340 0 0 {name=p6 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 600 -520 1 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -280 3 0 {name=p8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 -150 0 0 {name=VCM value="1.8"}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p10 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=VD value="0 ac 1"}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p11 sig_type=std_logic lab=d}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/vcvs.sym} 500 -150 0 0 {name=E1 value=0.5}
C {devices/lab_pin.sym} 500 -180 0 0 {name=p12 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 500 -120 0 0 {name=p13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 460 -170 0 0 {name=p14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 460 -130 0 0 {name=p15 sig_type=std_logic lab=GND}
C {devices/vcvs.sym} 660 -150 0 0 {name=E2 value=-0.5}
C {devices/lab_pin.sym} 660 -180 0 0 {name=p16 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 660 -120 0 0 {name=p17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 -170 0 0 {name=p18 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 620 -130 0 0 {name=p19 sig_type=std_logic lab=GND}
C {devices/isource.sym} 780 -150 0 0 {name=ITRIMP value=0}
C {devices/lab_pin.sym} 780 -180 0 0 {name=p20 sig_type=std_logic lab=x1}
C {devices/gnd.sym} 780 -120 0 0 {name=l4 lab=GND}
C {devices/isource.sym} 900 -150 0 0 {name=ITRIMN value=0}
C {devices/lab_pin.sym} 900 -180 0 0 {name=p21 sig_type=std_logic lab=x2}
C {devices/gnd.sym} 900 -120 0 0 {name=l5 lab=GND}
C {devices/capa.sym} 1020 -150 0 0 {name=CLP value=2p m=1}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=p22 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 1020 -120 0 0 {name=l6 lab=GND}
C {devices/capa.sym} 1140 -150 0 0 {name=CLN value=2p m=1}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=p23 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 1140 -120 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} 1300 -600 0 0 {name=MEASURE only_toplevel=false value="
.control
noise v(outp, outn) VD lin 1 100k 100k 1
print all > noise_contrib.txt
let gain_100k = onoise_spectrum / inoise_spectrum
if not (gain_100k > 1)
  echo dut_check: the gain at 100 kHz is under 1 V/V or unknown - no figure
  quit 1
end
let vn_nv = inoise_spectrum * 1e9
let vout_nv = onoise_spectrum * 1e9
print vn_nv vout_nv gain_100k
.endc
"}
