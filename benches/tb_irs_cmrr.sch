v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_irs_cmrr: common-mode rejection of irs_amp at 10 kHz, 2 pF from each output to ground} 40 -900 0 0 0.4 0.4 {}
T {At each VCM of 1.60 to 1.98 V in 20 mV steps (20 points, one run): Adm = |Vod| with d AC 1 (Y1 = VCM + d/2, Y2 = VCM - d/2), Acm = |Vod| with VCM AC 1} 40 -860 0 0 0.3 0.3 {}
T {cmrr_db: the least over VCM of 20 log10(Adm / Acm); Acm is floored at 1e-9 (a ceiling of about 206 dB), since a run without mismatch gives Acm near 0} 40 -830 0 0 0.3 0.3 {}
T {Trim pins iout_p (X1) and iout_n (X2) at zero current: the trim DAC is not placed in the block} 40 -800 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 220 -150 0 0 {name=VCM value="1.8 ac 0"}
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
setplot const
let cm = 1e30
let cm_at = 0
let cm_adm = 0
foreach vc 1.60 1.62 1.64 1.66 1.68 1.70 1.72 1.74 1.76 1.78 1.80 1.82 1.84 1.86 1.88 1.90 1.92 1.94 1.96 1.98
  alter VCM dc = $vc
  alter VCM ac = 0
  alter VD ac = 1
  ac lin 1 10k 10k
  set p = $curplot
  setplot const
  let adm = mag(\{$p\}.v(outp) - \{$p\}.v(outn))
  if not (adm > 1)
    echo dut_check: the differential gain at 10 kHz is under 1 V/V - no figure
    quit 1
  end
  alter VCM ac = 1
  alter VD ac = 0
  ac lin 1 10k 10k
  set p = $curplot
  setplot const
  let acm = mag(\{$p\}.v(outp) - \{$p\}.v(outn))
  if acm < 1e-9
    let acm = 1e-9
  end
  let c = 20 * log10(adm / acm)
  if c < cm
    let cm = c
    let cm_at = $vc
    let cm_adm = adm
  end
end
let cmrr_db = cm
let cmrr_vcm = cm_at
let cmrr_adm = cm_adm
print cmrr_db cmrr_vcm cmrr_adm
.endc
"}
