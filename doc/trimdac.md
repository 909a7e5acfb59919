# trimdac: the 6-bit trim DAC

The offset trim of irs_amp (architecture, sections 3 and 4): a 6-bit binary-weighted
current-steering DAC. Its layout trimdac and the side-by-side variant trimdac_sbs are drawn
by blocks/trimdac/layout.tcl (section Layout); the row dnl is met on the extracted layout
(section Sign-off after extraction); the two layouts under a gradient: section Gradient study.

Runs named below: `signoff run signoff/trimdac.toml` at commit 0c6fe79 (signoff 1.6c,
ngspice-45, the 7 corners of the trimdac limits, 30 fixed-seed samples each, on the
schematic netlist build/trimdac/trimdac.spice of `make block B=trimdac`); `signoff sim
signoff/trimdac.toml dnl --schematic --corner C --samples 0` and `... unit --schematic
--corner C` at each corner, commit 0c6fe79; `signoff sim signoff/trimdac.toml dnl
--schematic --corner tt_cold --samples 300`, commit 0c6fe79.

## The block

| part | what | sizes (blocks/trimdac/sizes.tcl) |
|---|---|---|
| unit array xunits | one `sic::mirror -dev nfet_g5v0d10v5 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8` (cell trimdac_units): 8 rows of 8 units, D0 the reference unit, D1 to D6 bits b0 to b5; one gate net G; source and body on vss; a dummy finger at each row end and a dummy row at the bottom and at the top (52 dummy fingers) | unit W 5 um, L 7 um, 2 fingers: 70 um2 of gate; 64 units, 4480 um2 (dummies 1820 um2) |
| reference | D0 and G on pin ibias: the bench's current Iu flows into the diode-connected unit | Iu = 18.9 nA |
| steering switches | per bit k, MSPk from dbk to iout_p, MSNk from dbk to iout_n; pfet_g5v0d10v5, body on vdd | W 2 um, L 0.5 um |
| inverters | per bit k, b[k] to bnk (gate of MSPk), bnk to bpk (gate of MSNk); pfet_g5v0d10v5 and nfet_g5v0d10v5 from vdd to vss | NMOS W 1, L 0.5 um; PMOS W 2, L 0.5 um |

- Bit k high: bnk at vss turns MSPk on and bpk at vdd holds MSNk off; its 2^k units sink
  from iout_p. Bit k low: the same units sink from iout_n. Code k: k Iu into iout_p,
  (63 - k) Iu into iout_n.
- Every unit conducts in every code: the sum I(iout_p) + I(iout_n) reads the same at all 64
  codes to the printed 0.1 nA (1205.5 to 1208.3 nA over the 7 corners, mismatch-free).
- PMOS switches: the kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise power
  (architecture, section 3, known risks), and the DAC sits on X1 and X2 of irs_amp, whose
  noise bench counts such generators (row noise_generators). There the common mode on X1
  and X2 couples through the units' drain-gate capacitance into the shared gate net, so at
  codes away from mid-scale irs_amp's CMRR at 10 kHz falls under its 55 dB row.
- Pins, in order: iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss. b[5:0] are 3.3 V logic.
- No ideal element: tools/block_netlist.py on build/trimdac/trimdac.spice (2 subcircuits,
  45 device lines: 20 nfet_g5v0d10v5, 24 pfet_g5v0d10v5 lines; the array's branches are one
  line each with mult).
- The two-dimensional array: the same call as the library's 6-bit point
  mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid, 143.400 x 163.580 um, aspect
  0.88 (the README's area table, sign-off run at c30cd38). The committed symbol and
  subcircuit (blocks/trimdac/symbols/) are held to the built ones by [[rebuilt]].

## Sizing

sizes.tcl is hand-written. Each number and its source:

| quantity | value | source |
|---|---|---|
| trim step | 190 uV | the sizing page (doc folder, "Sizing of irs_amp", the untrimmed offset and the trim step): 3.3 sigma of the worst corner (ss_cold, 1.810 mV) over 31.5 steps, rounded up to 10 uV |
| R1 | 10.06 kOhm at tt | the same page, gain network table |
| Iu | 190 uV / 10.06 kOhm = 18.9 nA | trimdac::size(iu); ibias = Iu (D0 is one unit) |
| unit gate area | 5 x 7 x 2 = 70 um2 | design review DR-9: >= 70 um2 of NMOS gate per unit in weak inversion |
| rows | 8 | 64 units in 8 rows of 8: the near-square array of the plan (architecture, section 4) |
| sigma_Vt of one unit | 8.2 mV.um / sqrt(70 um2) = 0.980 mV | the kit's sw_mm_vth0 of nfet_g5v0d10v5 (8.2e-3, divided by sqrt(l w mult)) |

Iu over the 7 corners. ibias comes from the bench: 18.9 nA at every corner. The output units
carry 19.135 to 19.180 nA (unit bench, iu_out_na), 1.2 to 1.5 % above ibias: the reference
unit runs at Vds = Vgs (0.45 to 0.80 V), the outputs at 1.80 V. Later Iu comes from VBG/Ru
(architecture, section 3), which tracks R1, so the 190 uV step holds when Iu follows 1/R1:
16.7 nA (ss, R1 11.36 kOhm) to 22.0 nA (ff, R1 8.64 kOhm), before the bandgap's own drift.
A step change is a change of trimdac::size(iu), not of the array.

Over that range the DNL does not move: tt_cold sample 5 (the worst sample of the sign-off)
reads dnl_min_lsb -0.4308, -0.4327 and -0.4350 at ibias 16.7, 18.9 and 22.0 nA (the
sign-off's deck of that sample from the 300-sample run, commit 0c6fe79, IBIAS edited, run by
hand with ngspice -b).

gm/Id of the output units at Iu (bench unit, benches/tb_trimdac_unit.sch: ibias at Iu and
1.01 Iu, gm/Id = ln(isum ratio) / dV(ibias)), commit 0c6fe79:

| corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gm/Id (1/V) | 17.474 | 22.394 | 13.923 | 22.394 | 13.918 | 22.393 | 13.928 |
| V(ibias) (V) | 0.654 | 0.779 | 0.473 | 0.800 | 0.495 | 0.758 | 0.451 |
| Iu of the outputs (nA) | 19.139 | 19.143 | 19.167 | 19.135 | 19.155 | 19.151 | 19.180 |

- Weak inversion: gm/Id scales with 1/T (17.47 x 300.15 / 233.15 = 22.50 against 22.39 at
  -40 C). The kit's slope factor at this density is n = 1 / (gm/Id Ut) = 2.22 at -40 C; the
  design review's 35.6 /V assumed a smaller n.
- sigma_u at -40 C = 0.980 mV x 22.39 /V = 2.195 % (1.713 % at 27 C, 1.364 % at 125 C),
  within DR-9's 3.5 %.
- The DNL at the MSB step (31 -> 32) sets 32 units against 31: sigma = sqrt(63) sigma_u =
  7.94 x 2.195 % = 0.174 LSB at -40 C (0.136 LSB at 27 C). -1 LSB lies 5.7 sigma away.
- Against the simulation: 300 samples at tt_cold (seeds 1 to 300) give sigma(dnl_msb_lsb)
  0.183 LSB (1.05 x the prediction), mean +0.009 LSB; least dnl_min_lsb -0.472 (sample
  108), mean -0.129; largest inl_abs_lsb 0.312. 26.1 s of wall time, 182 s of CPU on 8
  cores.

## The dnl bench and its figures

benches/tb_trimdac_dnl.sch: one `.dc` sweep of a code source VCODE from 0 to 63; bit k of
the code drives b[k] at 0 or vdd through an ideal source (B0 to B5); iout_p and iout_n held
at 1.80 V (VP, VN); ibias from IBIAS at Iu (trimdac::size(iu)). The deck writes each code's
idiff = I(iout_p) - I(iout_n), the currents into the DAC's pins, to dnl_codes.txt; a
full-scale span under 100 nA (nominal 126 Iu = 2.41 uA) ends the run with an error and no
file. tools/dnl.py (post) reads it:

| figure | definition |
|---|---|
| dnl_min_lsb (row dnl) | least DNL_k = (I_k - I_(k-1)) / LSB - 1, LSB = (I_63 - I_0) / 63: the steps signed by the sense of the full-scale span |
| inl_abs_lsb (row inl, stretch) | largest abs(INL_k), INL_k = (I_k - I_0) / LSB - k: against the end-point line |
| dnl_min_code, dnl_max_lsb, dnl_msb_lsb, lsb_na | where the least step lies, the greatest DNL, the DNL of the step 31 -> 32, abs(LSB) in nA (no row) |

Tests: tests/py/test_dnl.py (cases in tests/cases/dnl/: a step just past -1 LSB reads
-1.001, a flat step -1.000; the least DNL and largest INL in both orders; a falling span
gives the rising one's figures; a 2-bit sweep against a hand calculation; a missing code,
a garbled line, an empty file, a code given twice, a fractional code, a zero span: exit 2
and no figure). tests/py/test_trimdac_bench.py runs the deck on an ideal stand-in: each
code drives its bits, an MSB step at -1.002 and -0.998 LSB, a stand-in that does not
respond. With ngspice's default tolerances the deck's currents at tt equal those with
reltol 1e-6 and abstol 1e-15 within 1.0e-14 A (2.6e-7 LSB) (the sign-off's tt deck, commit
0c6fe79, run directly with ngspice -b both ways); the stand-in needs the tight ones (its
branch currents change by 6e-5 of themselves near DNL -1).

## Results on the schematic

`signoff run signoff/trimdac.toml`, commit 0c6fe79: SIGNOFF OPEN (spec: dnl stands in
signoff/pending until the layout exists; dnl/schematic met; lock and rebuilt pass; drc,
lvs, pex and lef not applicable, no layout).

| row | figure | limit | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| dnl, least of 30 samples | dnl.dnl_min_lsb | >= -1 LSB | -0.3386 | -0.4327 | -0.2712 | -0.4330 | -0.2713 | -0.4324 | -0.2711 |
| dnl, greatest of 30 samples | dnl.dnl_min_lsb | | -0.0185 | -0.0235 | -0.0150 | -0.0235 | -0.0149 | -0.0235 | -0.0150 |
| inl (stretch), largest of 30 | dnl.inl_abs_lsb | <= 1 LSB | 0.1749 | | | | | | |
| mismatch-free | dnl.dnl_min_lsb | | -0.00076 | -0.00101 | -0.00030 | -0.00123 | -0.00049 | -0.00078 | -0.00019 |
| mismatch-free | dnl.inl_abs_lsb | | 0.00052 | 0.00063 | 0.00042 | 0.00067 | 0.00044 | 0.00057 | 0.00041 |
| mismatch-free | dnl.lsb_na | | 38.278 | 38.287 | 38.335 | 38.271 | 38.311 | 38.303 | 38.361 |

- The worst sample is sample 5 at every corner (seed k at every corner draws the same
  mismatch), at the MSB step: bit b5 -0.68 % and b4 +1.05 % against 2^k times the
  sample's mean unit current (ss_cold). The cold corners read worse by the ratio of gm/Id
  (22.4 / 17.5 = 1.28 against -0.4330 / -0.3386 = 1.28).
- The inl row runs at tt only (the limits' corners).
- Not run: outputs at other voltages than 1.80 V (the row's condition; in irs_amp X1 and X2
  follow VCM over 1.60 to 1.98 V); the dac_msb_open fault and the rows after extraction
  (no layout).

## Sign-off after extraction

Run: `signoff run signoff/trimdac.toml`, the lead's run after the layout's merge (parasitics
"c": the configuration's comment gives the reason), 7 corners x 30 samples: SIGNOFF PASS.

| row | limit | result |
|---|---|---|
| dnl | >= -1 LSB, every sample | least -0.358 LSB (ss_cold sample 13) of 210 runs |
| inl (stretch, tt) | <= 1 LSB | largest 0.184 LSB (tt sample 1) |
| fault dac_msb_open | fails spec:dnl | caught |
| drc, lvs, pex | trimdac, trimdac_sbs | pass |

## Layout

blocks/trimdac/layout.tcl, from library calls, as trimdac.sch lists:

| cell | call | stands for (trimdac.sch) | count |
|---|---|---|---|
| trimdac_units | points.tcl: sic::mirror nfet_g5v0d10v5 -w 5 -l 7 -nf 2 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8 | xunits | 1 (trimdac) |
| trimdac_units_sbs | the same, -pattern sidebyside (one row) | xunits | 1 (trimdac_sbs) |
| dac_sw | sic::pair pfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0; S on dbk, DA iout_p, DB iout_n, GA bnk, GB bpk, B vdd | MSPk, MSNk (W 2, L 0.5 um each) | 6 |
| dac_invp | sic::mirror pfet_g5v0d10v5 -w 1 -l 0.5 -nf 1 -ratio {1 1} -pattern sidebyside -dummies 0; both drains on the output | MIP1_k, MIP2_k (W 2, L 0.5 um) | 12 |
| dac_invn | sic::mirror nfet_g5v0d10v5 -w 0.5 -l 0.5 -nf 1 -ratio {1 1} -pattern sidebyside -dummies 0; both drains on the output | MIN1_k, MIN2_k (W 1, L 0.5 um) | 12 |

The schematic is unchanged: LVS merges each cell's parallel devices to the schematic's one.

`signoff run signoff/trimdac.toml --only drc,lvs,pex`, commit c8e304c:

| check | trimdac | trimdac_sbs |
|---|---|---|
| drc (KLayout deck and Magic) | pass | pass |
| lvs (against build/trimdac/trimdac.spice, trimdac_sbs.spice) | pass | pass |
| pex ("rc") | pass | pass |
| area_um2 | 31308 | 1.0489e+05 |
| bands whose switch source lies on a drain track of its bit | 6 of 6 | 1 of 6 |

Not run to its end: the dnl row on the extracted netlists. One dnl run at tt on the "rc"
netlist (62,947 resistors) ran 14 min without ending, 8 runs in parallel (commit c8e304c,
stopped at 04:46 UTC); 210 runs do not fit the sign-off's time. The fault dac_msb_open
(tests/faults/dac_msb_open.patch) opens the link of the array's D6 track: on a patched copy,
lvs fails on both cells (30 nets in the layout, 29 in the schematic); its [[fault]] row
(fails = "spec:dnl") was not run.

## Gradient study

The common-centroid array against the side-by-side one under a threshold gradient
(architecture, section 4): tools/gradient.py, run by `make gradient` (in `make test`). The
page "trimdac: the gradient study" in this folder holds every table of the run and its plot
(gradient_dnl.svg), generated by `make gradient-doc`.

- Units, their bits and their positions: from Magic's extraction of each flattened layout
  (tools/extract_flat.tcl). Each unit's drain must reach an output (iout_p, iout_n) through
  a switch, and the switch's gate the port b0 .. b5 through at most 4 inverter steps. Both
  layouts: 2 reference fingers, 2 4 8 16 32 64 bit fingers of W 5 L 7 um.
- Currents: I_i / Iu = exp(-gm/Id (dVt_i - V)), V the common gate shift that keeps the
  reference at Iu; gm/Id from bench unit at each corner (13.896 /V at ss_hot to 22.406 /V at
  ss_cold).
- Rule: where the side-by-side worst |DNL| exceeds 0.01 LSB, the common-centroid one is
  below it; where it does not, the common-centroid one is at most 0.01 LSB. At 0.5, 1, 2
  and 5 mV per 100 um, 0, 45, 90 and 135 deg, a bowl of 1 mV at 100 um, every corner.
- Fault gradient_cc_side_by_side (signoff/trimdac.toml): the block's unit array drawn side
  by side; `make gradient` fails on it (91 of 91 compared rows fail), caught in
  `signoff run signoff/trimdac.toml --only faults` (149 s with dac_msb_open, 8 cores).

Worst DNL at 1 mV per 100 um, ss_cold (gm/Id 22.406 /V), run of `make gradient` at commit
beebc02:

| gradient | common centroid, worst DNL (LSB) | side by side, worst DNL (LSB, code) | rule | common centroid, largest abs INL (LSB) | side by side, largest abs INL (LSB) |
|---|---|---|---|---|---|
| linear, 0 deg | +4.62e-04 | -3.2751 (32) | PASS | 3.51e-04 | 1.6375 |
| linear, 45 deg | +1.71e-04 | -2.3165 (32) | PASS | 1.12e-04 | 1.1582 |
| linear, 90 deg | +3.82e-04 | +0.0000 | not compared: the side-by-side array is one row, every unit at one y | 3.75e-04 | 0.0000 |
| linear, 135 deg | +5.78e-05 | +2.3147 (32) | PASS | 5.07e-05 | 1.1573 |
| bowl, 1 mV at 100 um | -0.0133 | +3.5870 (16) | PASS | 0.00877 | 1.8641 |

The side-by-side array fails the row dnl (at least -1 LSB) from 0.31 mV per 100 um along x
at ss_cold (-1.016 LSB; -0.983 LSB at 0.30 mV per 100 um; the model's functions on the same
extractions); its worst DNL is near linear in g (-1.638, -3.275, -6.536, -16.065 LSB at 0.5,
1, 2, 5 mV per 100 um). The common-centroid array's worst DNL stays under 0.012 LSB at 5 mV
per 100 um (second order only: every branch's centroid is the array's centre); at 90 deg it
reads 0.00954 LSB at 5 mV per 100 um (ss_cold), under the 0.01 LSB that the rule allows
where the side-by-side row reads 0.

Comparisons:

| comparison | point | model | second figure | tolerance |
|---|---|---|---|---|
| hand calculation (tests/py/test_gradient.py, 2-bit row: reference, b0, b1, b1 at 10 um pitch) | 10 mV per 100 um, gm/Id 20 and 25 /V, 0, 45, 135 deg, and the same units in a column at 90 deg | DNL_2 -0.040132 LSB at 0 deg, gm/Id 20 /V | -0.040132 LSB by hand (first order: -0.041667) | 1e-9 LSB |
| ngspice, delvto on each unit of trimdac_sbs's extracted netlist (bench gradient_sbs) | 1 mV per 100 um, 0 deg, tt | -2.5551 LSB (code 32) | -2.5614 LSB (code 32) | 0.05 of the model's largest \|DNL\| plus 0.001 LSB at every code: 0.1288 LSB |
| the same on trimdac (bench gradient_cc) | 5 mV per 100 um, 0 deg, tt | +0.00702 LSB (code 32) | +0.00723 LSB (code 32) | 0.00135 LSB |

A first-order model (I_i / Iu = 1 - gm/Id dVt_i) read -2.785 LSB for trimdac_sbs at that
point, 8.7 % from ngspice: in trimdac_sbs the reference lies at the row's end, 4.7 mV from
the centre, so the exponential's curvature counts; the exponential form is 0.25 % from
ngspice. The common centroid is simulated at 5 mV per 100 um: at 1 mV per 100 um its model
DNL (+2.81e-04 LSB) is under the comparison's resolution (3 x 0.001 LSB).

## Runs and time

One `signoff run signoff/trimdac.toml`: 210 ngspice runs of the dnl bench (7 corners x 30
samples; the inl row reads the tt samples of the same runs). Commit 0c6fe79: 30.2 s of wall
time, 120 s of CPU (106.8 s user, 13.4 s system) on 8 cores: 0.57 CPU-s per run. One
`signoff sim ... dnl --schematic --corner C --samples 0` (one ngspice run and the sign-off's
own set-up) takes 1.22 to 1.44 s of wall time. The unit bench has no row and is not run by
`signoff run`.
