v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 6-bit binary-weighted current-steering DAC. xunits: one sic::mirror of 64 NMOS units (trimdac_units), D0 the reference unit on ibias, D1 to D6 the bits b0 to b5 (1 to 32 units).} 0 -1160 0 0 0.4 0.4 {}
T {Bit k: PMOS switch MSPk steers its drain dbk to iout_p when bk = 1, MSNk to iout_n when bk = 0; every unit conducts in every code.} 0 -1120 0 0 0.4 0.4 {}
T {Per bit two 3.3 V inverters: bk -> bnk (gate of MSPk) -> bpk (gate of MSNk). Switch bodies on vdd. Sizes: blocks/trimdac/sizes.tcl.} 0 -1080 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=iout_p}
C {devices/iopin.sym} 40 -970 0 0 {name=p2 lab=iout_n}
C {devices/ipin.sym} 40 -940 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} 40 -910 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} 40 -880 0 0 {name=p5 lab=b2}
C {devices/ipin.sym} 40 -850 0 0 {name=p6 lab=b3}
C {devices/ipin.sym} 40 -820 0 0 {name=p7 lab=b4}
C {devices/ipin.sym} 40 -790 0 0 {name=p8 lab=b5}
C {devices/iopin.sym} 40 -760 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} 40 -730 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -700 0 0 {name=p11 lab=vss}
C {trimdac_units.sym} 600 -400 0 0 {name=xunits}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 -460 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 860 -560 0 1 {name=l3 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 860 -540 0 1 {name=l4 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 860 -520 0 1 {name=l5 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 860 -500 0 1 {name=l6 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 860 -480 0 1 {name=l7 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 860 -440 0 1 {name=l8 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 620 -300 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -600 1 0 {name=l10 sig_type=std_logic lab=vss}
T {bit 0} 1180 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -760 0 0 {name=MSP0
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 1220 -730 3 0 {name=l11 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l12 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1220 -790 1 0 {name=l13 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -760 0 0 {name=MSN0
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 1400 -730 3 0 {name=l15 sig_type=std_logic lab=db0}
C {devices/lab_pin.sym} 1360 -760 0 0 {name=l16 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1400 -790 1 0 {name=l17 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 1400 -760 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -420 0 0 {name=MIP1_0
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 1220 -390 3 0 {name=l19 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l20 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 -450 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -280 0 0 {name=MIN1_0
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 1220 -310 1 0 {name=l23 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l24 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 -250 3 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1380 -420 0 0 {name=MIP2_0
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 1400 -390 3 0 {name=l27 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1360 -420 0 0 {name=l28 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1400 -450 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -280 0 0 {name=MIN2_0
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 1400 -310 1 0 {name=l31 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l32 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 1400 -250 3 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -280 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bit 1} 1580 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -760 0 0 {name=MSP1
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 1620 -730 3 0 {name=l35 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1580 -760 0 0 {name=l36 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1620 -790 1 0 {name=l37 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 1620 -760 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -760 0 0 {name=MSN1
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 1800 -730 3 0 {name=l39 sig_type=std_logic lab=db1}
C {devices/lab_pin.sym} 1760 -760 0 0 {name=l40 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1800 -790 1 0 {name=l41 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 1800 -760 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -420 0 0 {name=MIP1_1
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 1620 -390 3 0 {name=l43 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l44 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1620 -450 1 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -280 0 0 {name=MIN1_1
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 1620 -310 1 0 {name=l47 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l48 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1620 -250 3 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 -420 0 0 {name=MIP2_1
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 1800 -390 3 0 {name=l51 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1760 -420 0 0 {name=l52 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1800 -450 1 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 -280 0 0 {name=MIN2_1
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 1800 -310 1 0 {name=l55 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 1760 -280 0 0 {name=l56 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 1800 -250 3 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -280 0 1 {name=l58 sig_type=std_logic lab=vss}
T {bit 2} 1980 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -760 0 0 {name=MSP2
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 2020 -730 3 0 {name=l59 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 1980 -760 0 0 {name=l60 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2020 -790 1 0 {name=l61 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 2020 -760 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -760 0 0 {name=MSN2
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 2200 -730 3 0 {name=l63 sig_type=std_logic lab=db2}
C {devices/lab_pin.sym} 2160 -760 0 0 {name=l64 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2200 -790 1 0 {name=l65 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 2200 -760 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -420 0 0 {name=MIP1_2
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 2020 -390 3 0 {name=l67 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l68 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2020 -450 1 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -280 0 0 {name=MIN1_2
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 2020 -310 1 0 {name=l71 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l72 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2020 -250 3 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -420 0 0 {name=MIP2_2
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 2200 -390 3 0 {name=l75 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2160 -420 0 0 {name=l76 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2200 -450 1 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 -420 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 -280 0 0 {name=MIN2_2
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 2200 -310 1 0 {name=l79 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 2160 -280 0 0 {name=l80 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 2200 -250 3 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l82 sig_type=std_logic lab=vss}
T {bit 3} 2380 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -760 0 0 {name=MSP3
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 2420 -730 3 0 {name=l83 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2380 -760 0 0 {name=l84 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2420 -790 1 0 {name=l85 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 2420 -760 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -760 0 0 {name=MSN3
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 2600 -730 3 0 {name=l87 sig_type=std_logic lab=db3}
C {devices/lab_pin.sym} 2560 -760 0 0 {name=l88 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2600 -790 1 0 {name=l89 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 2600 -760 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -420 0 0 {name=MIP1_3
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 2420 -390 3 0 {name=l91 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l92 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 -450 1 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -280 0 0 {name=MIN1_3
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 2420 -310 1 0 {name=l95 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l96 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 -250 3 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -420 0 0 {name=MIP2_3
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 2600 -390 3 0 {name=l99 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2560 -420 0 0 {name=l100 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2600 -450 1 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2600 -420 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 -280 0 0 {name=MIN2_3
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 2600 -310 1 0 {name=l103 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 2560 -280 0 0 {name=l104 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 2600 -250 3 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 -280 0 1 {name=l106 sig_type=std_logic lab=vss}
T {bit 4} 2780 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -760 0 0 {name=MSP4
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 2820 -730 3 0 {name=l107 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 2780 -760 0 0 {name=l108 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 2820 -790 1 0 {name=l109 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 2820 -760 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2980 -760 0 0 {name=MSN4
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 3000 -730 3 0 {name=l111 sig_type=std_logic lab=db4}
C {devices/lab_pin.sym} 2960 -760 0 0 {name=l112 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 3000 -790 1 0 {name=l113 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 3000 -760 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -420 0 0 {name=MIP1_4
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 2820 -390 3 0 {name=l115 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 2780 -420 0 0 {name=l116 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2820 -450 1 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -420 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -280 0 0 {name=MIN1_4
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 2820 -310 1 0 {name=l119 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=l120 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 2820 -250 3 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -280 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2980 -420 0 0 {name=MIP2_4
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 3000 -390 3 0 {name=l123 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 2960 -420 0 0 {name=l124 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 3000 -450 1 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 -420 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 -280 0 0 {name=MIN2_4
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 3000 -310 1 0 {name=l127 sig_type=std_logic lab=bp4}
C {devices/lab_pin.sym} 2960 -280 0 0 {name=l128 sig_type=std_logic lab=bn4}
C {devices/lab_pin.sym} 3000 -250 3 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 -280 0 1 {name=l130 sig_type=std_logic lab=vss}
T {bit 5} 3180 -860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -760 0 0 {name=MSP5
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 3220 -730 3 0 {name=l131 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 3180 -760 0 0 {name=l132 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 3220 -790 1 0 {name=l133 sig_type=std_logic lab=iout_p}
C {devices/lab_pin.sym} 3220 -760 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -760 0 0 {name=MSN5
W=tcleval($trimdac::size(sw_w))
L=tcleval($trimdac::size(sw_l))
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
C {devices/lab_pin.sym} 3400 -730 3 0 {name=l135 sig_type=std_logic lab=db5}
C {devices/lab_pin.sym} 3360 -760 0 0 {name=l136 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 3400 -790 1 0 {name=l137 sig_type=std_logic lab=iout_n}
C {devices/lab_pin.sym} 3400 -760 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -420 0 0 {name=MIP1_5
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 3220 -390 3 0 {name=l139 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 3180 -420 0 0 {name=l140 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3220 -450 1 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -420 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -280 0 0 {name=MIN1_5
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 3220 -310 1 0 {name=l143 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 3180 -280 0 0 {name=l144 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 3220 -250 3 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -280 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -420 0 0 {name=MIP2_5
W=tcleval($trimdac::size(invp_w))
L=tcleval($trimdac::size(invp_l))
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
C {devices/lab_pin.sym} 3400 -390 3 0 {name=l147 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 3360 -420 0 0 {name=l148 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 3400 -450 1 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3400 -420 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 -280 0 0 {name=MIN2_5
W=tcleval($trimdac::size(invn_w))
L=tcleval($trimdac::size(invn_l))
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
C {devices/lab_pin.sym} 3400 -310 1 0 {name=l151 sig_type=std_logic lab=bp5}
C {devices/lab_pin.sym} 3360 -280 0 0 {name=l152 sig_type=std_logic lab=bn5}
C {devices/lab_pin.sym} 3400 -250 3 0 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3400 -280 0 1 {name=l154 sig_type=std_logic lab=vss}
