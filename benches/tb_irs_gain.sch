v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_irs_gain: incremental differential gain of irs_amp} 40 -900 0 0 0.4 0.4 {}
T {gain(VCM, d) = (Vod(d) - Vod(0)) / d, Vod = outp - outn; VCM 1.60, 1.70, 1.80, 1.90, 1.98 V x d 1, 2, 5, 10, 20, 50 mV; one run} 40 -860 0 0 0.3 0.3 {}
T {d is applied as Y1 = VCM + d/2, Y2 = VCM - d/2 (E1, E2): the common mode stays at VCM} 40 -830 0 0 0.3 0.3 {}
T {Trim pins iout_p (X1) and iout_n (X2) at zero current (ITRIMP, ITRIMN): the trim DAC is not placed in the block} 40 -800 0 0 0.3 0.3 {}
T {gain_min, gain_max: the least and the greatest of the 30 points, with the VCM (V) and d (mV) where each falls} 40 -770 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 340 -150 0 0 {name=VD value="0"}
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
C {devices/code_shown.sym} 1300 -600 0 0 {name=MEASURE only_toplevel=false value="
.control
* Each point is an operating point after alter (35 in one run). In the sign-off's
* HSPICE mode a .dc sweep of this circuit solves each point by gmin stepping too:
* 55 points of .dc took 7.0 s, these 35 points 3.9 s (tt). Figures stay in plot const.
setplot const
let gmin = 1e9
let gmax = -1e9
let gmin_vcm = 0
let gmin_d = 0
let gmax_vcm = 0
let gmax_d = 0
foreach vc 1.60 1.70 1.80 1.90 1.98
  alter VCM dc = $vc
  alter VD dc = 0
  op
  set p = $curplot
  setplot const
  let vod0 = \{$p\}.v(outp) - \{$p\}.v(outn)
  foreach dd 0.001 0.002 0.005 0.010 0.020 0.050
    alter VD dc = $dd
    op
    set p = $curplot
    setplot const
    let g = (\{$p\}.v(outp) - \{$p\}.v(outn) - vod0) / $dd
    if g < gmin
      let gmin = g
      let gmin_vcm = $vc
      let gmin_d = $dd * 1000
    end
    if g > gmax
      let gmax = g
      let gmax_vcm = $vc
      let gmax_d = $dd * 1000
    end
  end
end
if not (gmin > 1)
  echo dut_check: the gain falls under 1 V/V - no figure
  quit 1
end
let gain_min = gmin
let gain_min_vcm = gmin_vcm
let gain_min_d_mv = gmin_d
let gain_max = gmax
let gain_max_vcm = gmax_vcm
let gain_max_d_mv = gmax_d
print gain_min gain_min_vcm gain_min_d_mv gain_max gain_max_vcm gain_max_d_mv
.endc
"}
