v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: transimpedance stage of one side. NMOS pair (inn = Z, inp = VOCM) with a PMOS mirror load, PMOS common-source output MO,} 0 -960 0 0 0.4 0.4 {}
T {NMOS sinks (tail 4 units, output 12 units) mirrored from iref (sourced by the bias), Miller RZ + CC from d2 to out.} 0 -920 0 0 0.4 0.4 {}
T {R2 and CF (from out to inn) are in irs_amp. Sizes: blocks/irs_amp/sizes.tcl.} 0 -880 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -800 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} 40 -770 0 0 {name=p2 lab=inp}
C {devices/opin.sym} 40 -740 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -650 0 0 {name=p6 lab=vss}
C {irs_tload.sym} 500 -640 0 0 {name=xtload}
N 400 -600 400 -580 {lab=d1}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l2 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 500 -740 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -540 3 0 {name=l4 sig_type=std_logic lab=vdd}
C {irs_tpair.sym} 500 -300 0 0 {name=xtpair}
C {devices/lab_pin.sym} 600 -360 0 1 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l7 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 -200 3 0 {name=l9 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 500 -400 1 0 {name=l10 sig_type=std_logic lab=vss}
C {irs_tmir.sym} 500 -20 0 0 {name=xtmir}
N 360 -60 360 -80 {lab=iref}
C {devices/lab_pin.sym} 360 -60 0 0 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l12 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 80 3 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -140 1 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -560 0 0 {name=MO
W=tcleval($irs::size(to_w))
L=tcleval($irs::size(to_l))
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
C {devices/lab_pin.sym} 980 -530 3 0 {name=l16 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 940 -560 0 0 {name=l17 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 -590 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 -300 0 0 {name=RZ
L=tcleval($irs::size(rz_l))
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -270 3 0 {name=l20 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 880 -330 1 0 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -300 0 0 {name=CC model=cap_mim_m3_1 W=tcleval($irs::size(cc_w)) L=tcleval($irs::size(cc_w)) MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -330 1 0 {name=l23 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1040 -270 3 0 {name=l24 sig_type=std_logic lab=out}
