# irs_amp: the block's description

The inherent-resistance current-sense amplifier with its trim DAC, as the plan
(sicmatch: architecture, section 3) sets it out. Built: the signal path at schematic level
(section Circuit). Not built: the bandgap and the layout; the trim DAC is built as its own
block and not yet placed here. This page holds the rules the block must keep beyond the
locked rows, each added from a review case, and the circuit.

| rule | bench and figure | condition | from |
|---|---|---|---|
| every mode settles | settle.settled (1 when X1, X2, outp and outn each settle) | extracted irs_amp, all 7 corners; steps of d and of the common mode; 2 pF from each output to ground; trim codes 0 and 63 | second review, case 1 (doc/design_review.rst, R2-1) |
| every self-biased circuit starts | startup.bias_ratio = least over the constant-gm bias and the bandgap (at least) of final current / operating-point current | VDD ramped in 1 us and in 1 ms from all nodes at 0 V | second review, case 2 (R2-2); design review DR-6 |
| one start-up fault per circuit | [[fault]] startup_removed (constant-gm) and startup_removed_bandgap, each failing spec:startup | | R2-2 |

The settle bench's band and time are set with the block, from its bandwidth row.

## Circuit

The signal path at schematic level: blocks/irs_amp/ holds ccii.sch, tia.sch, bias.sch and
irs_amp.sch, each with its symbol. Every size is an entry of blocks/irs_amp/sizes.tcl
(irs::size(NAME)). blocks/irs_amp/points.tcl draws the block's primitives with those sizes;
the schematics place the primitives' symbols (committed in blocks/irs_amp/symbols/) and read
the kit devices' sizes through tcleval attributes. `make block B=irs_amp` draws the
primitives in Magic into build/irs_amp/, netlists the four schematics there and checks
build/irs_amp/irs_amp.spice with tools/block_netlist.py: no '?', and inside .subckt irs_amp
only the block's subcircuits and the kit's devices (no ideal element). The bandgap is not
built; the bias is a beta multiplier.

### Pins

| subcircuit | pins, in order |
|---|---|
| irs_amp | y1 y2 outp outn iout_p iout_n vdd vss |
| ccii | y x z iref vdd vss |
| tia | inn inp out iref vdd vss |
| bias | ir1 ir2 ir3 ir4 vdd vss |

| pin of irs_amp | what it is |
|---|---|
| y1, y2 | the Kelvin taps: Y of conveyor 1 and 2; VCM 1.60-1.98 V |
| outp, outn | the outputs, around VOCM = VDD/2; Vod = outp - outn = 20 (y1 - y2) |
| iout_p, iout_n | X1 and X2 (the nets carry the pins' names): the trim DAC's currents enter here; the benches hold them at 0 A while the DAC is not placed in the block |
| vdd, vss | 3.3 V supply, ground and substrate |

### Topology

- ccii (CCII+, one per side): Y drives the NMOS pair's gate A; the source follower MLS1
  shifts Y down to yl, the PMOS pair's gate A. X drives gate B of both pairs (through MLS2
  for the PMOS pair). Both pairs fold into one folded cascode: PMOS tops a1, a2 (mirror P),
  PMOS cascodes MC1, MC2 (gate vcp), NMOS cascodes MD1, MD2 (gate vcn), NMOS bottoms b1, b2
  (xnbot, gate m); output o, diode side m.
- X stage: o drives the PMOS source follower MX (source and body at X, drain f). P sources
  5 units into X; N sinks 10 units at f; the common-gate MCG (gate vcg) carries MX's own
  drain current from f to Z; P sources 5 units into Z. Z carries the X output device's own
  current (design review LR-6).
  The X stage is class A. At ss_cold, the drop's current through R1 and the trim DAC's sink
  together exceed its 5 P units at codes away from mid-scale, so MX cuts off and the gain
  row fails.
- Compensation of o: MIM cap CO in series with res_high_po_0p35 RC to ground.
- Cascode gates: vcp from the PMOS diode MDP fed by N; vcn and vcg from the NMOS diodes MDN,
  MDG fed by P.
- Local mirrors: P (PMOS, reference iref, sunk by the bias) feeds the PMOS tail tp, the tops
  a1, a2, X, Z, the reference nref of N and the diodes vcn, vcg. N (NMOS, reference nref,
  5 units of P) feeds the NMOS tail tn, the shifters yl, xl, the sink f and the diode vcp.
  Sink f (10 N units) equals source x plus source z (5 + 5 P units): P's reference error
  cancels in f - x - z.
- tia (one per side): NMOS pair (inn = Z, inp = VOCM) with a PMOS mirror load, PMOS
  common-source output MO, NMOS sinks (tail 4 units, output 12 units) mirrored from iref
  (sourced by the bias); Miller RZ + CC from d2 to out.
- bias: beta multiplier (MN1 1x diode on nb1, MN2 bm_k x with RS in its source, PMOS mirror
  xbpmir on nb2), start-up MSU1 (weak PMOS pull-up of st), MSU2 (pulls st low once nb1 is
  up), MSU3 (pulls nb2 low while st is high). Outputs: ir1, ir2 sink the conveyors'
  references; ir3, ir4 source the TIAs' references.
- Gain network (top): one res_high_po_1p41 array xgain: R1 = 2 units in parallel between
  X1 and X2; R2A = 5 units in series from outp to Z1; R2B = 5 units from outn to Z2. Gain
  2 R2/R1 = 2 x 5 x 2 = 20, a unit-count ratio. CF1, CF2 (MIM) from each output to its Z.
- VOCM (top): one res_high_po_0p35 array xvocm, VA = 4 units from vdd to vocm, VB = 4 units
  from vocm to vss.

### Devices as built

Primitives: the block's parameter points of blocks/irs_amp/points.tcl (each option value
an irs::size entry; the value given is that of sizes.tcl). Kit devices: the kit's xschem
symbols (sky130_fd_pr), W and L in um, nf 1, with the diffusion terms of the symbols'
template (ad, as, pd, ps, nrd, nrs).

| place | instance | call or kit device | size | nets |
|---|---|---|---|---|
| ccii | xnpair | `sic::pair -dev nfet_g5v0d10v5 -w 6 -l 3 -nf 8 -pattern ABBA -dummies 2 -name irs_npair` | 8 x 6/3 a side (48/3) | DA=a1 DB=a2 GA=y GB=x S=tn B=vss |
| ccii | xppair | `sic::pair -dev pfet_g5v0d10v5 -w 6 -l 3 -nf 8 -pattern ABBA -dummies 2 -name irs_ppair` | 8 x 6/3 a side (48/3) | DA=b1 DB=b2 GA=yl GB=xl S=tp B=vdd |
| ccii | xpmir | `sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 16 -nf 2 -ratio {1 3 4 4 5 5 5 1 1} -pattern centroid -name irs_pmir` | unit 2 x 4/16 | D0..D8 = iref tp a1 a2 x z nref vcn vcg; G=iref S=B=vdd |
| ccii | xnmir | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 16 -nf 2 -ratio {5 3 1 1 10 1} -pattern centroid -name irs_nmir` | unit 2 x 2/16 | D0..D5 = nref tn yl xl f vcp; G=nref S=B=vss |
| ccii | xnbot | `sic::mirror -dev nfet_g5v0d10v5 -w 8 -l 8 -nf 2 -ratio {1 1} -pattern centroid -name irs_nbot` | 2 x 8/8 a side | D0=b1 D1=b2 G=m S=B=vss |
| ccii | MLS1, MLS2 | nfet_g5v0d10v5 | ls_w / ls_l = 32/8 | D=vdd G=y, x S=yl, xl B=vss |
| ccii | MC1, MC2 | pfet_g5v0d10v5 | casp_w / casp_l = 8/1 | D=m, o G=vcp S=a1, a2 B=vdd |
| ccii | MD1, MD2 | nfet_g5v0d10v5 | casn_w / casn_l = 8/1 | D=m, o G=vcn S=b1, b2 B=vss |
| ccii | MX | pfet_g5v0d10v5 | x_w / x_l = 40/1 | D=f G=o S=B=x |
| ccii | MCG | nfet_g5v0d10v5 | cg_w / cg_l = 40/1 | D=z G=vcg S=f B=vss |
| ccii | MDP | pfet_g5v0d10v5 | dvcp_w / dvcp_l = 1/6 | D=G=vcp S=B=vdd |
| ccii | MDN | nfet_g5v0d10v5 | dvcn_w / dvcn_l = 1/6 | D=G=vcn S=B=vss |
| ccii | MDG | nfet_g5v0d10v5 | dvcg_w / dvcg_l = 1/20 | D=G=vcg S=B=vss |
| ccii | CO | cap_mim_m3_1 | co_w x co_w = 14 x 14 | o, oc |
| ccii | RC | res_high_po_0p35 | rc_l = 20 | oc, vss |
| tia | xtpair | `sic::pair -dev nfet_g5v0d10v5 -w 4 -l 1 -nf 4 -pattern ABBA -dummies 2 -name irs_tpair` | 4 x 4/1 a side (16/1) | DA=d1 DB=d2 GA=inn GB=inp S=t B=vss |
| tia | xtload | `sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 2 -nf 2 -ratio {1 1} -pattern centroid -name irs_tload` | 2 x 4/2 a side (8/2) | D0=G=d1 D1=d2 S=B=vdd |
| tia | xtmir | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 4 -nf 2 -ratio {1 4 12} -pattern centroid -name irs_tmir` | unit 2 x 2/4 | D0=G=iref D1=t D2=out S=B=vss |
| tia | MO | pfet_g5v0d10v5 | to_w / to_l = 32/1 | D=out G=d2 S=B=vdd |
| tia | RZ | res_high_po_0p35 | rz_l = 20 | d2, cz |
| tia | CC | cap_mim_m3_1 | cc_w x cc_w = 14 x 14 | cz, out |
| bias | xbpmir | `sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 4 -nf 2 -ratio {1 1 1 1 1} -pattern centroid -name irs_bpmir` | unit 2 x 2/4 | D0=G=nb2 D1=nb1 D2=nb3 D3=ir3 D4=ir4 S=B=vdd |
| bias | xbnmir | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 16 -nf 2 -ratio {1 1 1} -pattern centroid -name irs_bnmir` | unit 2 x 2/16 | D0=G=nb3 D1=ir1 D2=ir2 S=B=vss |
| bias | MN1 | nfet_g5v0d10v5 | bm_w / bm_l = 4/4 | D=G=nb1 S=B=vss |
| bias | MN2 | nfet_g5v0d10v5 | bm_w / bm_l = 4/4, mult bm_k = 4 | D=nb2 G=nb1 S=rs B=vss |
| bias | RS | res_high_po_0p35 | rs_l = 50 | rs, vss |
| bias | MSU1 | pfet_g5v0d10v5 | st_pu_w / st_pu_l = 0.5/20 | D=st G=vss S=B=vdd |
| bias | MSU2 | nfet_g5v0d10v5 | st_sense_w / st_sense_l = 4/1 | D=st G=nb1 S=B=vss |
| bias | MSU3 | nfet_g5v0d10v5 | st_pull_w / st_pull_l = 1/1 | D=nb2 G=st S=B=vss |
| top | xgain | `sic::resarray -dev res_high_po_1p41 -l 86 -groups {R1 2 R2A 5 R2B 5 D 2} -connect {R1 parallel} -pattern interdigit -name irs_gain` | unit l ru_l = 86; r1_units 2, r2_units 5 | R1_A=iout_p R1_B=iout_n R2A_A=outp R2A_B=z1 R2B_A=outn R2B_B=z2 SUB=vss |
| top | xvocm | `sic::resarray -dev res_high_po_0p35 -l 45 -groups {VA 4 VB 4 D 2} -pattern interdigit -name irs_vocm` | unit l vocm_l = 45; vocm_units 4 | VA_A=vdd VA_B=vocm VB_A=vocm VB_B=vss SUB=vss |
| top | CF1, CF2 | cap_mim_m3_1 | cf_w x cf_w = 8.7 x 8.7 | outp, z1; outn, z2 |
| top | xc1, xc2 | ccii | | y1, iout_p, z1, ir1; y2, iout_n, z2, ir2 |
| top | xt1, xt2 | tia | | z1, vocm, outp, ir3; z2, vocm, outn, ir4 |
| top | xbias | bias | | ir1 ir2 ir3 ir4 |

The netlist holds 16 subcircuits and 120 device lines: 41 nfet_g5v0d10v5, 31
pfet_g5v0d10v5, 14 res_high_po_1p41, 13 res_high_po_0p35, 4 cap_mim_m3_1 (lines, each
subcircuit counted once; tools/block_netlist.py on build/irs_amp/irs_amp.spice).

### Bias currents at tt

Run: ngspice-45 (one thread), operating point; corner tt (tt models, res and cap nominal,
3.3 V, 27 C); y1 = y2 = 1.80 V (VCM 1.80 V, d = 0); iout_p and iout_n on 0 A current
sources; build/irs_amp/irs_amp.spice of `make block B=irs_amp` at commit d1a35e9, the
sizes of the circuit's first revision: the P, N and bias N mirror units and the level
shifters were then half their present W and L (2/8, 1/8, 1/8, 16/4; the same W/L). Drain
currents of conveyor 1 and TIA 1; those of conveyor 2 and TIA 2 were not printed.

| branch | current |
|---|---|
| bias: MN1 (nb1), MN2 (nb2), nb3 | 1.552 uA, 1.526 uA, 1.547 uA |
| bias: ir1, ir2 (sinks) | 1.557 uA each |
| bias: ir3, ir4 (sources) | 1.552 uA each |
| bias: start-up MSU1 (st held low by MSU2), MSU3 | 1.827 uA, 0.000 uA |
| ccii P: iref, tp, a1, a2 | 1.557, 4.657, 6.115, 6.116 uA |
| ccii P: x, z, nref, vcn, vcg | 7.791, 7.806, 7.852, 1.569, 1.560 uA |
| ccii N: nref, tn, yl, xl, f, vcp | 7.852, 4.676, 1.557, 1.557, 15.550, 1.576 uA |
| ccii NMOS pair A, B | 2.337, 2.339 uA |
| ccii PMOS pair A, B | 2.329, 2.328 uA |
| ccii cascodes MC1, MC2, MD1, MD2 | 3.779, 3.777, 3.779, 3.777 uA |
| ccii X follower MX, common gate MCG | 7.791, 7.759 uA |
| tia: iref, tail, output sink | 1.552, 6.148, 18.844 uA |
| tia: load d1, d2; output MO | 3.077, 3.072 uA; 18.797 uA |
| VOCM divider | 9.019 uA |
| supply, i(vdd) | 167.894 uA |

| share of the supply at tt (side 1 doubled; the sum equals i(vdd) within 0.01 uA) | current |
|---|---|
| two conveyors (P mirror, shifters, MDP) | 2 x 49.71 uA |
| two TIAs (load, MO) | 2 x 24.95 uA |
| bias (PMOS mirror, start-up) | 9.56 uA |
| VOCM divider | 9.02 uA |
| sum | 167.89 uA |

The mirror unit carries 1.55-1.56 uA at tt: the beta multiplier's current with RS of
rs_l = 50 um of res_high_po_0p35.
