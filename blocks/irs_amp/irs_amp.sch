v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {irs_amp: two CCII+ (ccii), R1 between X1 and X2, each Z into a transimpedance stage (tia) with R2 in feedback to outp, outn;} 0 -1160 0 0 0.4 0.4 {}
T {outputs around VOCM = VDD/2 (divider xvocm). Gain Vod / (Vy1 - Vy2) = 2 R2 / R1 = 2 r2_units x r1_units = 20 (one res_high_po_1p41 array).} 0 -1120 0 0 0.4 0.4 {}
T {The trim DAC's currents enter X1 and X2 through iout_p and iout_n (the nets of X1 and X2). Sizes: blocks/irs_amp/sizes.tcl.} 0 -1080 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -1000 0 0 {name=p1 lab=y1}
C {devices/ipin.sym} 40 -970 0 0 {name=p2 lab=y2}
C {devices/opin.sym} 40 -940 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -910 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 40 -880 0 0 {name=p5 lab=iout_p}
C {devices/iopin.sym} 40 -850 0 0 {name=p6 lab=iout_n}
C {devices/iopin.sym} 40 -820 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -790 0 0 {name=p8 lab=vss}
C {bias.sym} 300 -400 0 0 {name=xbias}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l1 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l2 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 400 -380 0 1 {name=l3 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l4 sig_type=std_logic lab=ir4}
C {devices/lab_pin.sym} 300 -520 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -280 3 0 {name=l6 sig_type=std_logic lab=vss}
C {ccii.sym} 700 -700 0 0 {name=xc1}
C {devices/lab_pin.sym} 600 -740 0 0 {name=l7 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 800 -740 0 1 {name=l8 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 800 -660 0 1 {name=l9 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 600 -660 0 0 {name=l10 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} 700 -800 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -600 3 0 {name=l12 sig_type=std_logic lab=vss}
C {ccii.sym} 700 -300 0 0 {name=xc2}
C {devices/lab_pin.sym} 600 -340 0 0 {name=l13 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 800 -340 0 1 {name=l14 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 800 -260 0 1 {name=l15 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l16 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 700 -400 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -200 3 0 {name=l18 sig_type=std_logic lab=vss}
C {irs_gain.sym} 1100 -500 0 0 {name=xgain}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l19 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 1180 -540 0 1 {name=l20 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l22 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 -460 0 1 {name=l24 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1100 -400 3 0 {name=l25 sig_type=std_logic lab=vss}
C {tia.sym} 1500 -700 0 0 {name=xt1}
C {devices/lab_pin.sym} 1420 -740 0 0 {name=l26 sig_type=std_logic lab=z1}
C {devices/lab_pin.sym} 1420 -660 0 0 {name=l27 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1580 -700 0 1 {name=l28 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1460 -600 3 0 {name=l29 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 1500 -800 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -600 3 0 {name=l31 sig_type=std_logic lab=vss}
C {tia.sym} 1500 -300 0 0 {name=xt2}
C {devices/lab_pin.sym} 1420 -340 0 0 {name=l32 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 1420 -260 0 0 {name=l33 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l34 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1460 -200 3 0 {name=l35 sig_type=std_logic lab=ir4}
C {devices/lab_pin.sym} 1500 -400 1 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -200 3 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -760 0 0 {name=CF1 model=cap_mim_m3_1 W=tcleval($irs::size(cf_w)) L=tcleval($irs::size(cf_w)) MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -790 1 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 -730 3 0 {name=l39 sig_type=std_logic lab=z1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -360 0 0 {name=CF2 model=cap_mim_m3_1 W=tcleval($irs::size(cf_w)) L=tcleval($irs::size(cf_w)) MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -390 1 0 {name=l40 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 -330 3 0 {name=l41 sig_type=std_logic lab=z2}
C {irs_vocm.sym} 1100 -100 0 0 {name=xvocm}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=l43 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l44 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -20 3 0 {name=l46 sig_type=std_logic lab=vss}
