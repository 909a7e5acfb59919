v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccii: CCII+ with a complementary input. Y to the NMOS pair and, through the level shifters MLS1/MLS2, to the PMOS pair;} 0 -1560 0 0 0.4 0.4 {}
T {both pairs fold into the cascodes MC1/MC2 and MD1/MD2 (output o); o drives the X stage: source follower MX (source and body at X),} 0 -1520 0 0 0.4 0.4 {}
T {its drain F folded by the common-gate MCG into Z, so that Z carries the X output device's own current (design review LR-6).} 0 -1480 0 0 0.4 0.4 {}
T {Sizes: blocks/irs_amp/sizes.tcl (irs::size), read by the tcleval attributes; the primitives drawn by blocks/irs_amp/points.tcl.} 0 -1440 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -1360 0 0 {name=p1 lab=y}
C {devices/iopin.sym} 40 -1330 0 0 {name=p2 lab=x}
C {devices/iopin.sym} 40 -1300 0 0 {name=p3 lab=z}
C {devices/iopin.sym} 40 -1270 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} 40 -1240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -1210 0 0 {name=p6 lab=vss}
T {P: PMOS mirror, reference iref (sunk by the bias), 2 uA a unit} 200 -1240 0 0 0.3 0.3 {}
C {irs_pmir.sym} 560 -1100 0 0 {name=xpmir}
N 240 -1060 240 -1040 {lab=iref}
C {devices/lab_pin.sym} 240 -1060 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 880 -1060 0 1 {name=l2 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 880 -1020 0 1 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 880 -1000 0 1 {name=l4 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 880 -980 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 -960 0 1 {name=l6 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 880 -940 0 1 {name=l7 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 880 -920 0 1 {name=l8 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 880 -900 0 1 {name=l9 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 580 -1200 1 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -860 3 0 {name=l11 sig_type=std_logic lab=vdd}
T {N: NMOS mirror, reference nref (10 uA from P), 2 uA a unit} 1140 -1320 0 0 0.3 0.3 {}
C {irs_nmir.sym} 1400 -1000 0 0 {name=xnmir}
N 1180 -1040 1180 -1060 {lab=nref}
C {devices/lab_pin.sym} 1180 -1040 0 0 {name=l12 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1640 -1140 0 1 {name=l13 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1640 -1120 0 1 {name=l14 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1640 -1100 0 1 {name=l15 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1640 -1080 0 1 {name=l16 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 1640 -1040 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1400 -900 3 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -1180 1 0 {name=l19 sig_type=std_logic lab=vss}
T {cascode gate diodes} 1880 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -1100 0 0 {name=MDP
W=tcleval($irs::size(dvcp_w))
L=tcleval($irs::size(dvcp_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -1070 3 0 {name=l20 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1900 -1100 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1940 -1130 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -1100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 -1100 0 0 {name=MDN
W=tcleval($irs::size(dvcn_w))
L=tcleval($irs::size(dvcn_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -1130 1 0 {name=l24 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2100 -1100 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2140 -1070 3 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -1100 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 -1100 0 0 {name=MDG
W=tcleval($irs::size(dvcg_w))
L=tcleval($irs::size(dvcg_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 -1130 1 0 {name=l28 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2300 -1100 0 0 {name=l29 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2340 -1070 3 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -1100 0 1 {name=l31 sig_type=std_logic lab=vss}
T {input pairs (both conduct over VCM 1.60-1.98 V) and level shifters} 200 -700 0 0 0.3 0.3 {}
C {irs_npair.sym} 300 -500 0 0 {name=xnpair}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l32 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 400 -540 0 1 {name=l33 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 200 -520 0 0 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 200 -480 0 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 -400 3 0 {name=l36 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 300 -600 1 0 {name=l37 sig_type=std_logic lab=vss}
C {irs_ppair.sym} 700 -500 0 0 {name=xppair}
C {devices/lab_pin.sym} 800 -460 0 1 {name=l38 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l39 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l40 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 600 -480 0 0 {name=l41 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 700 -600 1 0 {name=l42 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 700 -400 3 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -500 0 0 {name=MLS1
W=tcleval($irs::size(ls_w))
L=tcleval($irs::size(ls_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -530 1 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l45 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1080 -470 3 0 {name=l46 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -500 0 0 {name=MLS2
W=tcleval($irs::size(ls_w))
L=tcleval($irs::size(ls_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -530 1 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 -470 3 0 {name=l50 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l51 sig_type=std_logic lab=vss}
T {folded cascode: tops a1, a2 (P), bottoms b1, b2 (xnbot), output o, diode side m} 1540 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -600 0 0 {name=MC1
W=tcleval($irs::size(casp_w))
L=tcleval($irs::size(casp_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -570 3 0 {name=l52 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1600 -600 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1640 -630 1 0 {name=l54 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1640 -600 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -600 0 0 {name=MC2
W=tcleval($irs::size(casp_w))
L=tcleval($irs::size(casp_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -570 3 0 {name=l56 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l57 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1840 -630 1 0 {name=l58 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1840 -600 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -420 0 0 {name=MD1
W=tcleval($irs::size(casn_w))
L=tcleval($irs::size(casn_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1640 -450 1 0 {name=l60 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1600 -420 0 0 {name=l61 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1640 -390 3 0 {name=l62 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1640 -420 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -420 0 0 {name=MD2
W=tcleval($irs::size(casn_w))
L=tcleval($irs::size(casn_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -450 1 0 {name=l64 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1800 -420 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1840 -390 3 0 {name=l66 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1840 -420 0 1 {name=l67 sig_type=std_logic lab=vss}
C {irs_nbot.sym} 1720 -180 0 0 {name=xnbot}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l68 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l69 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l70 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1720 -80 3 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -280 1 0 {name=l72 sig_type=std_logic lab=vss}
T {compensation of o} 2100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -400 0 0 {name=CO model=cap_mim_m3_1 W=tcleval($irs::size(co_w)) L=tcleval($irs::size(co_w)) MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -430 1 0 {name=l73 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2160 -370 3 0 {name=l74 sig_type=std_logic lab=oc}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 -260 0 0 {name=RC
L=tcleval($irs::size(rc_l))
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2160 -230 3 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -290 1 0 {name=l76 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 2140 -260 0 0 {name=l77 sig_type=std_logic lab=vss}
T {X stage: follower MX, 20 uA sink at F (N), MCG folds F into Z; 10 uA sources into X and Z (P)} 2300 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -600 0 0 {name=MX
W=tcleval($irs::size(x_w))
L=tcleval($irs::size(x_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -570 3 0 {name=l78 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l79 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 2500 -630 1 0 {name=l80 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2500 -600 0 1 {name=l81 sig_type=std_logic lab=x}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -400 0 0 {name=MCG
W=tcleval($irs::size(cg_w))
L=tcleval($irs::size(cg_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -430 1 0 {name=l82 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2460 -400 0 0 {name=l83 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2500 -370 3 0 {name=l84 sig_type=std_logic lab=f}
C {devices/lab_pin.sym} 2500 -400 0 1 {name=l85 sig_type=std_logic lab=vss}
