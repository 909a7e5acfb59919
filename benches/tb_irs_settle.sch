v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_irs_settle: X1, X2, outp and outn settle after small steps of d and of the common mode (second review, case 1); 2 pF from each output to ground} 40 -900 0 0 0.4 0.4 {}
T {VCM 1.80 V; d steps 0 to 10 mV at 100 ns (edge 1 ns); VCM steps 1.80 to 1.82 V at 1.1 us (edge 1 ns), d held at 10 mV; Y1 = VCM + d/2, Y2 = VCM - d/2} 40 -860 0 0 0.3 0.3 {}
T {Time: 10 time constants of the bw row's 5 MHz, 10 / (2 pi 5 MHz) = 318.3 ns after each step; each net is then watched to the end of its window (1.1 us, 2.1 us)} 40 -830 0 0 0.3 0.3 {}
T {Band: 1 % of the net's step. d step: X1, X2 5 mV (band 50 uV), outp, outn 100 mV at the gain of 20 (band 1 mV). VCM step: X1, X2 20 mV (band 200 uV); outp, outn 0 (band 1 mV, as for the d step)} 40 -800 0 0 0.3 0.3 {}
T {X1 and X2 are read at the trim pins iout_p and iout_n (held at zero current: the trim DAC is not placed in the block, so trim codes 0 and 63 are not run)} 40 -770 0 0 0.3 0.3 {}
T {dev: the largest distance from the window's end value after the settling time; settled = 1 when dev / band <= 1 for all 8 (net, step) windows; dev_band_max = the largest dev / band} 40 -740 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 220 -150 0 0 {name=VCM value="pwl(0 1.8 1.1u 1.8 1.101u 1.82)"}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p10 sig_type=std_logic lab=vcm}
C {devices/gnd.sym} 220 -120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 340 -150 0 0 {name=VD value="pwl(0 0 100n 0 101n 0.01)"}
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
tran 0.5n 2.1u 0 1n
* d step at 100 ns: settled from 418.3 ns, end value at 1.1 us
meas tran x1_a_end find v(x1) at=1.1u
meas tran x1_a_hi max v(x1) from=418.3n to=1.1u
meas tran x1_a_lo min v(x1) from=418.3n to=1.1u
meas tran x2_a_end find v(x2) at=1.1u
meas tran x2_a_hi max v(x2) from=418.3n to=1.1u
meas tran x2_a_lo min v(x2) from=418.3n to=1.1u
meas tran op_a_end find v(outp) at=1.1u
meas tran op_a_hi max v(outp) from=418.3n to=1.1u
meas tran op_a_lo min v(outp) from=418.3n to=1.1u
meas tran on_a_end find v(outn) at=1.1u
meas tran on_a_hi max v(outn) from=418.3n to=1.1u
meas tran on_a_lo min v(outn) from=418.3n to=1.1u
* VCM step at 1.1 us: settled from 1.4193 us, end value at 2.1 us
meas tran x1_b_end find v(x1) at=2.1u
meas tran x1_b_hi max v(x1) from=1.4193u to=2.1u
meas tran x1_b_lo min v(x1) from=1.4193u to=2.1u
meas tran x2_b_end find v(x2) at=2.1u
meas tran x2_b_hi max v(x2) from=1.4193u to=2.1u
meas tran x2_b_lo min v(x2) from=1.4193u to=2.1u
meas tran op_b_end find v(outp) at=2.1u
meas tran op_b_hi max v(outp) from=1.4193u to=2.1u
meas tran op_b_lo min v(outp) from=1.4193u to=2.1u
meas tran on_b_end find v(outn) at=2.1u
meas tran on_b_hi max v(outn) from=1.4193u to=2.1u
meas tran on_b_lo min v(outn) from=1.4193u to=2.1u
* each net swings over at least half of its step, else the run fails (a dead net settles too)
meas tran x1_a_top max v(x1) from=100n to=1.1u
meas tran x1_a_bot min v(x1) from=100n to=1.1u
meas tran x2_a_top max v(x2) from=100n to=1.1u
meas tran x2_a_bot min v(x2) from=100n to=1.1u
meas tran op_a_top max v(outp) from=100n to=1.1u
meas tran op_a_bot min v(outp) from=100n to=1.1u
meas tran on_a_top max v(outn) from=100n to=1.1u
meas tran on_a_bot min v(outn) from=100n to=1.1u
meas tran x1_b_top max v(x1) from=1.1u to=2.1u
meas tran x1_b_bot min v(x1) from=1.1u to=2.1u
meas tran x2_b_top max v(x2) from=1.1u to=2.1u
meas tran x2_b_bot min v(x2) from=1.1u to=2.1u
let moved = 1
if not (x1_a_top - x1_a_bot > 2.5e-3)
  let moved = 0
end
if not (x2_a_top - x2_a_bot > 2.5e-3)
  let moved = 0
end
if not (op_a_top - op_a_bot > 50e-3)
  let moved = 0
end
if not (on_a_top - on_a_bot > 50e-3)
  let moved = 0
end
if not (x1_b_top - x1_b_bot > 10e-3)
  let moved = 0
end
if not (x2_b_top - x2_b_bot > 10e-3)
  let moved = 0
end
if moved < 1
  echo dut_check: a net swung over less than half of its step - no figure
  quit 1
end
* dev = max(hi - end, end - lo) = (hi - lo) / 2 + |hi + lo - 2 end| / 2, over its band
let r_x1_a = ((x1_a_hi - x1_a_lo) / 2 + abs(x1_a_hi + x1_a_lo - 2 * x1_a_end) / 2) / 50e-6
let r_x2_a = ((x2_a_hi - x2_a_lo) / 2 + abs(x2_a_hi + x2_a_lo - 2 * x2_a_end) / 2) / 50e-6
let r_op_a = ((op_a_hi - op_a_lo) / 2 + abs(op_a_hi + op_a_lo - 2 * op_a_end) / 2) / 1e-3
let r_on_a = ((on_a_hi - on_a_lo) / 2 + abs(on_a_hi + on_a_lo - 2 * on_a_end) / 2) / 1e-3
let r_x1_b = ((x1_b_hi - x1_b_lo) / 2 + abs(x1_b_hi + x1_b_lo - 2 * x1_b_end) / 2) / 200e-6
let r_x2_b = ((x2_b_hi - x2_b_lo) / 2 + abs(x2_b_hi + x2_b_lo - 2 * x2_b_end) / 2) / 200e-6
let r_op_b = ((op_b_hi - op_b_lo) / 2 + abs(op_b_hi + op_b_lo - 2 * op_b_end) / 2) / 1e-3
let r_on_b = ((on_b_hi - on_b_lo) / 2 + abs(on_b_hi + on_b_lo - 2 * on_b_end) / 2) / 1e-3
let dev_band_max = r_x1_a
if r_x2_a > dev_band_max
  let dev_band_max = r_x2_a
end
if r_op_a > dev_band_max
  let dev_band_max = r_op_a
end
if r_on_a > dev_band_max
  let dev_band_max = r_on_a
end
if r_x1_b > dev_band_max
  let dev_band_max = r_x1_b
end
if r_x2_b > dev_band_max
  let dev_band_max = r_x2_b
end
if r_op_b > dev_band_max
  let dev_band_max = r_op_b
end
if r_on_b > dev_band_max
  let dev_band_max = r_on_b
end
let settled = 0
if dev_band_max <= 1
  let settled = 1
end
print r_x1_a r_x2_a r_op_a r_on_a r_x1_b r_x2_b r_op_b r_on_b
print settled dev_band_max
.endc
"}
