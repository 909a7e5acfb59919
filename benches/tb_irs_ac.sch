v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_irs_ac: differential bandwidth and peaking of irs_amp, 2 pF from each output to ground} 40 -900 0 0 0.4 0.4 {}
T {H(f) = Vod / d, d AC 1 V split as Y1 = VCM + d/2, Y2 = VCM - d/2; VCM 1.60, 1.80, 1.98 V; 1 kHz to 1 GHz, 50 points a decade; one run} 40 -860 0 0 0.3 0.3 {}
T {bw_mhz: the least over VCM of the frequency where |H| first falls 3 dB under |H(1 kHz)|} 40 -830 0 0 0.3 0.3 {}
T {peaking_db: the largest over VCM of max |H| - |H(1 kHz)|, in dB} 40 -800 0 0 0.3 0.3 {}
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
setplot const
let bw = 1e30
let bw_at = 0
let pk = -1e30
let pk_at = 0
foreach vc 1.60 1.80 1.98
  alter VCM dc = $vc
  ac dec 50 1k 1g
  let h = db(v(outp) - v(outn))
  let hr = h - h[0]
  meas ac f3db when hr=-3 fall=1
  let pkv = vecmax(hr)
  let h0 = h[0]
  set p = $curplot
  setplot const
  let f3db = \{$p\}.f3db
  let pkv = \{$p\}.pkv
  let h0 = \{$p\}.h0
  if not (h0 > 0)
    echo dut_check: the gain at 1 kHz is under 1 V/V - no figure
    quit 1
  end
  if f3db < bw
    let bw = f3db
    let bw_at = $vc
  end
  if pkv > pk
    let pk = pkv
    let pk_at = $vc
  end
end
let bw_mhz = bw / 1e6
let bw_vcm = bw_at
let peaking_db = pk
let peaking_vcm = pk_at
print bw_mhz bw_vcm peaking_db peaking_vcm
.endc
"}
