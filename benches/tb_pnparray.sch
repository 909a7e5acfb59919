v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_pnparray: sic::pnparray reference point, 1-in-8: 2 uA from VDD into E1 and 2 uA into E8, base and collector at 0 V} 40 -600 0 0 0.4 0.4 {}
T {dvbe_err_pct = |dVbe / ((kT/q) ln 8) - 1| x 100, T the run's temperature (temper, in a behavioural source)} 40 -560 0 0 0.3 0.3 {}
C {pnparray_pnp_05v5_1in8.sym} 400 -340 0 0 {name=x1}
C {devices/lab_pin.sym} 360 -420 1 0 {name=p1 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 440 -420 0 1 {name=p2 sig_type=std_logic lab=e8}
C {devices/lab_pin.sym} 280 -340 0 0 {name=p3 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 -240 3 0 {name=p4 sig_type=std_logic lab=GND}
C {devices/isource.sym} 100 -150 0 0 {name=IE1 value=2u}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 0 {name=p5 sig_type=std_logic lab=e1}
C {devices/isource.sym} 220 -150 0 0 {name=IE8 value=2u}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 340 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 340 -120 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} 220 -120 0 0 {name=p6 sig_type=std_logic lab=e8}
C {devices/code_shown.sym} 700 -320 0 0 {name=MEASURE only_toplevel=false value="
* the run's temperature in degrees C, as a node voltage
BTEMP tc 0 V=temper
.control
op
let t_k = v(tc) + 273.15
let vt_mv = 8.617333262e-5 * t_k * 1000
let dvbe_mv = (v(e1) - v(e8)) * 1000
let dvbe_hand_mv = vt_mv * ln(8)
let dvbe_err_pct = abs(dvbe_mv / dvbe_hand_mv - 1) * 100
let vbe1_mv = v(e1) * 1000
print t_k vbe1_mv dvbe_mv dvbe_hand_mv dvbe_err_pct
.endc
"}
