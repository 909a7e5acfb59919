v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_mirror_rows: the sic::mirror -rows points, each diode-connected on its D0, every other drain held at V(D0) through an ideal source; S and B at ground (nfet) or at vdd (pfet)} 40 -900 0 0 0.4 0.4 {}
T {x1: mirror_rows_small, -ratio \{1 1 2\} -rows 2, nfet W 1 L 1, Iref = 10 uA; x2: mirror_rows_mid, -ratio \{1 2 4 8\} -rows 3, pfet W 2 L 1, Iref = 10 uA drawn out of D0; x3: the 6-bit array, -ratio \{1 1 2 4 8 16 32\} -rows 8, nfet W 5 L 7, Iref = 1 uA} 40 -860 0 0 0.3 0.3 {}
T {err_pct of each cell = largest |I(Dk) / (ratio_k x Iref) - 1| x 100 over its outputs, ratio_k from the call} 40 -830 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 -150 0 0 {name=VDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 100 -120 0 0 {name=l1 lab=GND}
C {mirror_rows_small.sym} 400 -500 0 0 {name=x1}
C {devices/lab_pin.sym} 260 -540 0 0 {name=p2 sig_type=std_logic lab=s_d0}
C {devices/lab_pin.sym} 260 -560 0 0 {name=p3 sig_type=std_logic lab=s_d0}
C {devices/lab_pin.sym} 540 -580 0 1 {name=p4 sig_type=std_logic lab=s_d1}
C {devices/lab_pin.sym} 540 -540 0 1 {name=p5 sig_type=std_logic lab=s_d2}
C {devices/lab_pin.sym} 420 -400 0 1 {name=p6 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 400 -620 0 0 {name=p7 sig_type=std_logic lab=GND}
C {devices/isource.sym} 220 -150 0 0 {name=IREF1 value=10u}
C {devices/lab_pin.sym} 220 -180 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -120 0 0 {name=p9 sig_type=std_logic lab=s_ir}
C {devices/vsource.sym} 340 -150 0 0 {name=VS0 value=0}
C {devices/lab_pin.sym} 340 -180 0 0 {name=p10 sig_type=std_logic lab=s_ir}
C {devices/lab_pin.sym} 340 -120 0 0 {name=p11 sig_type=std_logic lab=s_d0}
C {devices/vcvs.sym} 480 -150 0 0 {name=ES1 value=1}
C {devices/lab_pin.sym} 480 -180 0 0 {name=p12 sig_type=std_logic lab=s_d1e}
C {devices/lab_pin.sym} 480 -120 0 0 {name=p13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 440 -170 0 0 {name=p14 sig_type=std_logic lab=s_d0}
C {devices/lab_pin.sym} 440 -130 0 0 {name=p15 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 580 -150 0 0 {name=VS1 value=0}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p16 sig_type=std_logic lab=s_d1e}
C {devices/lab_pin.sym} 580 -120 0 0 {name=p17 sig_type=std_logic lab=s_d1}
C {devices/vcvs.sym} 720 -150 0 0 {name=ES2 value=1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=p18 sig_type=std_logic lab=s_d2e}
C {devices/lab_pin.sym} 720 -120 0 0 {name=p19 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 -170 0 0 {name=p20 sig_type=std_logic lab=s_d0}
C {devices/lab_pin.sym} 680 -130 0 0 {name=p21 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 820 -150 0 0 {name=VS2 value=0}
C {devices/lab_pin.sym} 820 -180 0 0 {name=p22 sig_type=std_logic lab=s_d2e}
C {devices/lab_pin.sym} 820 -120 0 0 {name=p23 sig_type=std_logic lab=s_d2}
C {mirror_rows_mid.sym} 1400 -500 0 0 {name=x2}
C {devices/lab_pin.sym} 1240 -460 0 0 {name=p24 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1240 -440 0 0 {name=p25 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1580 -460 0 1 {name=p26 sig_type=std_logic lab=m_d1}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=p27 sig_type=std_logic lab=m_d2}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=p28 sig_type=std_logic lab=m_d3}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=p29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -360 0 0 {name=p30 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 1120 -150 0 0 {name=VM0 value=0}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=p31 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=p32 sig_type=std_logic lab=m_ir}
C {devices/isource.sym} 1240 -150 0 0 {name=IREF2 value=10u}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=p33 sig_type=std_logic lab=m_ir}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=p34 sig_type=std_logic lab=GND}
C {devices/vcvs.sym} 1380 -150 0 0 {name=EM1 value=1}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=p35 sig_type=std_logic lab=m_d1e}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=p36 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1340 -170 0 0 {name=p37 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=p38 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1480 -150 0 0 {name=VM1 value=0}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=p39 sig_type=std_logic lab=m_d1}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=p40 sig_type=std_logic lab=m_d1e}
C {devices/vcvs.sym} 1620 -150 0 0 {name=EM2 value=1}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=p41 sig_type=std_logic lab=m_d2e}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=p42 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1580 -170 0 0 {name=p43 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=p44 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1720 -150 0 0 {name=VM2 value=0}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=p45 sig_type=std_logic lab=m_d2}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=p46 sig_type=std_logic lab=m_d2e}
C {devices/vcvs.sym} 1860 -150 0 0 {name=EM3 value=1}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=p47 sig_type=std_logic lab=m_d3e}
C {devices/lab_pin.sym} 1860 -120 0 0 {name=p48 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=p49 sig_type=std_logic lab=m_d0}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=p50 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1960 -150 0 0 {name=VM3 value=0}
C {devices/lab_pin.sym} 1960 -180 0 0 {name=p51 sig_type=std_logic lab=m_d3}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=p52 sig_type=std_logic lab=m_d3e}
C {mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid.sym} 2600 -500 0 0 {name=x3}
C {devices/lab_pin.sym} 2340 -540 0 0 {name=p53 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 2340 -560 0 0 {name=p54 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 2860 -660 0 1 {name=p55 sig_type=std_logic lab=a_d1}
C {devices/lab_pin.sym} 2860 -640 0 1 {name=p56 sig_type=std_logic lab=a_d2}
C {devices/lab_pin.sym} 2860 -620 0 1 {name=p57 sig_type=std_logic lab=a_d3}
C {devices/lab_pin.sym} 2860 -600 0 1 {name=p58 sig_type=std_logic lab=a_d4}
C {devices/lab_pin.sym} 2860 -580 0 1 {name=p59 sig_type=std_logic lab=a_d5}
C {devices/lab_pin.sym} 2860 -540 0 1 {name=p60 sig_type=std_logic lab=a_d6}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=p61 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2600 -700 0 0 {name=p62 sig_type=std_logic lab=GND}
C {devices/isource.sym} 2220 -150 0 0 {name=IREF3 value=1u}
C {devices/lab_pin.sym} 2220 -180 0 0 {name=p63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=p64 sig_type=std_logic lab=a_ir}
C {devices/vsource.sym} 2340 -150 0 0 {name=VA0 value=0}
C {devices/lab_pin.sym} 2340 -180 0 0 {name=p65 sig_type=std_logic lab=a_ir}
C {devices/lab_pin.sym} 2340 -120 0 0 {name=p66 sig_type=std_logic lab=a_d0}
C {devices/vcvs.sym} 2480 -150 0 0 {name=EA1 value=1}
C {devices/lab_pin.sym} 2480 -180 0 0 {name=p67 sig_type=std_logic lab=a_d1e}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=p68 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2440 -170 0 0 {name=p69 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 2440 -130 0 0 {name=p70 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 2580 -150 0 0 {name=VA1 value=0}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=p71 sig_type=std_logic lab=a_d1e}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=p72 sig_type=std_logic lab=a_d1}
C {devices/vcvs.sym} 2720 -150 0 0 {name=EA2 value=1}
C {devices/lab_pin.sym} 2720 -180 0 0 {name=p73 sig_type=std_logic lab=a_d2e}
C {devices/lab_pin.sym} 2720 -120 0 0 {name=p74 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2680 -170 0 0 {name=p75 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 2680 -130 0 0 {name=p76 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 2820 -150 0 0 {name=VA2 value=0}
C {devices/lab_pin.sym} 2820 -180 0 0 {name=p77 sig_type=std_logic lab=a_d2e}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=p78 sig_type=std_logic lab=a_d2}
C {devices/vcvs.sym} 2960 -150 0 0 {name=EA3 value=1}
C {devices/lab_pin.sym} 2960 -180 0 0 {name=p79 sig_type=std_logic lab=a_d3e}
C {devices/lab_pin.sym} 2960 -120 0 0 {name=p80 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 2920 -170 0 0 {name=p81 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=p82 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 3060 -150 0 0 {name=VA3 value=0}
C {devices/lab_pin.sym} 3060 -180 0 0 {name=p83 sig_type=std_logic lab=a_d3e}
C {devices/lab_pin.sym} 3060 -120 0 0 {name=p84 sig_type=std_logic lab=a_d3}
C {devices/vcvs.sym} 3200 -150 0 0 {name=EA4 value=1}
C {devices/lab_pin.sym} 3200 -180 0 0 {name=p85 sig_type=std_logic lab=a_d4e}
C {devices/lab_pin.sym} 3200 -120 0 0 {name=p86 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3160 -170 0 0 {name=p87 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 3160 -130 0 0 {name=p88 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 3300 -150 0 0 {name=VA4 value=0}
C {devices/lab_pin.sym} 3300 -180 0 0 {name=p89 sig_type=std_logic lab=a_d4e}
C {devices/lab_pin.sym} 3300 -120 0 0 {name=p90 sig_type=std_logic lab=a_d4}
C {devices/vcvs.sym} 3440 -150 0 0 {name=EA5 value=1}
C {devices/lab_pin.sym} 3440 -180 0 0 {name=p91 sig_type=std_logic lab=a_d5e}
C {devices/lab_pin.sym} 3440 -120 0 0 {name=p92 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3400 -170 0 0 {name=p93 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 3400 -130 0 0 {name=p94 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 3540 -150 0 0 {name=VA5 value=0}
C {devices/lab_pin.sym} 3540 -180 0 0 {name=p95 sig_type=std_logic lab=a_d5e}
C {devices/lab_pin.sym} 3540 -120 0 0 {name=p96 sig_type=std_logic lab=a_d5}
C {devices/vcvs.sym} 3680 -150 0 0 {name=EA6 value=1}
C {devices/lab_pin.sym} 3680 -180 0 0 {name=p97 sig_type=std_logic lab=a_d6e}
C {devices/lab_pin.sym} 3680 -120 0 0 {name=p98 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 3640 -170 0 0 {name=p99 sig_type=std_logic lab=a_d0}
C {devices/lab_pin.sym} 3640 -130 0 0 {name=p100 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 3780 -150 0 0 {name=VA6 value=0}
C {devices/lab_pin.sym} 3780 -180 0 0 {name=p101 sig_type=std_logic lab=a_d6e}
C {devices/lab_pin.sym} 3780 -120 0 0 {name=p102 sig_type=std_logic lab=a_d6}
C {devices/code_shown.sym} 40 100 0 0 {name=MEASURE only_toplevel=false value="
.control
op
let iref_small_ua = i(VS0) * 1e6
let err_small_pct = 0
let e_VS1 = abs(i(VS1) / (1 * i(VS0)) - 1) * 100
if e_VS1 > err_small_pct
  let err_small_pct = e_VS1
end
let e_VS2 = abs(i(VS2) / (2 * i(VS0)) - 1) * 100
if e_VS2 > err_small_pct
  let err_small_pct = e_VS2
end
let iref_mid_ua = i(VM0) * 1e6
let err_mid_pct = 0
let e_VM1 = abs(i(VM1) / (2 * i(VM0)) - 1) * 100
if e_VM1 > err_mid_pct
  let err_mid_pct = e_VM1
end
let e_VM2 = abs(i(VM2) / (4 * i(VM0)) - 1) * 100
if e_VM2 > err_mid_pct
  let err_mid_pct = e_VM2
end
let e_VM3 = abs(i(VM3) / (8 * i(VM0)) - 1) * 100
if e_VM3 > err_mid_pct
  let err_mid_pct = e_VM3
end
let iref_dac_ua = i(VA0) * 1e6
let err_dac_pct = 0
let e_VA1 = abs(i(VA1) / (1 * i(VA0)) - 1) * 100
if e_VA1 > err_dac_pct
  let err_dac_pct = e_VA1
end
let e_VA2 = abs(i(VA2) / (2 * i(VA0)) - 1) * 100
if e_VA2 > err_dac_pct
  let err_dac_pct = e_VA2
end
let e_VA3 = abs(i(VA3) / (4 * i(VA0)) - 1) * 100
if e_VA3 > err_dac_pct
  let err_dac_pct = e_VA3
end
let e_VA4 = abs(i(VA4) / (8 * i(VA0)) - 1) * 100
if e_VA4 > err_dac_pct
  let err_dac_pct = e_VA4
end
let e_VA5 = abs(i(VA5) / (16 * i(VA0)) - 1) * 100
if e_VA5 > err_dac_pct
  let err_dac_pct = e_VA5
end
let e_VA6 = abs(i(VA6) / (32 * i(VA0)) - 1) * 100
if e_VA6 > err_dac_pct
  let err_dac_pct = e_VA6
end
let vd0_small = v(s_d0)
let vd0_mid = v(m_d0)
let vd0_dac = v(a_d0)
print iref_small_ua iref_mid_ua iref_dac_ua vd0_small vd0_mid vd0_dac err_small_pct err_mid_pct err_dac_pct
.endc
"}
