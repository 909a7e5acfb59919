v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm (beta multiplier) current. MN1 (1x) diode on nb1, MN2 (bm_k x) with RS in its source, PMOS mirror on nb2.} 0 -960 0 0 0.4 0.4 {}
T {Start-up: MSU1 (weak PMOS) pulls st up; MSU2 pulls st low once nb1 is up; MSU3 pulls nb2 low while st is high.} 0 -920 0 0 0.4 0.4 {}
T {Outputs: ir1, ir2 sink from the conveyors' P mirrors; ir3, ir4 source into the TIAs' sinks. Sizes: blocks/irs_amp/sizes.tcl.} 0 -880 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=ir1}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=ir2}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=ir3}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=ir4}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=vss}
C {irs_bpmir.sym} 560 -600 0 0 {name=xbpmir}
N 360 -560 360 -540 {lab=nb2}
C {devices/lab_pin.sym} 360 -560 0 0 {name=l1 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 760 -560 0 1 {name=l2 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 760 -520 0 1 {name=l3 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 760 -500 0 1 {name=l4 sig_type=std_logic lab=ir3}
C {devices/lab_pin.sym} 760 -480 0 1 {name=l5 sig_type=std_logic lab=ir4}
C {devices/lab_pin.sym} 580 -700 1 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -440 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -260 0 0 {name=MN1
W=tcleval($irs::size(bm_w))
L=tcleval($irs::size(bm_l))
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
C {devices/lab_pin.sym} 420 -290 1 0 {name=l8 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l9 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 420 -230 3 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -260 0 0 {name=MN2
W=tcleval($irs::size(bm_w))
L=tcleval($irs::size(bm_l))
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=tcleval($irs::size(bm_k))
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -290 1 0 {name=l12 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l13 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 620 -230 3 0 {name=l14 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -120 0 0 {name=RS
L=tcleval($irs::size(rs_l))
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -90 3 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -150 1 0 {name=l17 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {irs_bnmir.sym} 1000 -200 0 0 {name=xbnmir}
N 860 -240 860 -260 {lab=nb3}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l19 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 1140 -280 0 1 {name=l20 sig_type=std_logic lab=ir1}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l21 sig_type=std_logic lab=ir2}
C {devices/lab_pin.sym} 1020 -100 3 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -320 1 0 {name=l23 sig_type=std_logic lab=vss}
T {start-up} 1300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -440 0 0 {name=MSU1
W=tcleval($irs::size(st_pu_w))
L=tcleval($irs::size(st_pu_l))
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
C {devices/lab_pin.sym} 1360 -410 3 0 {name=l24 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -470 1 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -440 0 0 {name=MSU2
W=tcleval($irs::size(st_sense_w))
L=tcleval($irs::size(st_sense_l))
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
C {devices/lab_pin.sym} 1560 -470 1 0 {name=l28 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l29 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1560 -410 3 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -440 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -440 0 0 {name=MSU3
W=tcleval($irs::size(st_pull_w))
L=tcleval($irs::size(st_pull_l))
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
C {devices/lab_pin.sym} 1760 -470 1 0 {name=l32 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l33 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1760 -410 3 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -440 0 1 {name=l35 sig_type=std_logic lab=vss}
