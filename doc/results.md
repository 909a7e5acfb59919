# sicmatch: bench results of the primitives

Run: `make test` (its `signoff run signoff/sicmatch.toml`; the figures from
build/signoff/sicmatch/spec, extracted netlists), configuration signoff/sicmatch.toml,
commit 57620b8, signoff 1.6c, ngspice-45. Every point of sic::pair, sic::mirror and
sic::resarray is extracted with wire resistance (parasitics = "rc"); the other cells with
"c". Corners: tt 3.3 V 27 C; ss_cold ss 3.0 V -40 C res/cap high; ff_hot ff 3.6 V 125 C
res/cap low. Mismatch rows: 30 fixed-seed samples at tt. The run ends SIGNOFF PASS.

## Rows of the specification and of the project

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pair_imbalance | pair.imbalance_pct | <= 0.5 % | 0.0032 % | 0.0018 % | 0.0049 % |
| mirror_ratio | mirror.ratio_err_pct | <= 1.0 % | 0.237 % | 0.286 % | 0.189 % |
| res_ratio | resarray.ratio_err_pct | <= 0.5 % | 0.00075 % | 0.00070 % | 0.00082 % |
| res_gain_ratio (project row) | res_gain.ratio_err_pct | <= 0.5 % | 0.00042 % | 0.00038 % | 0.00046 % |
| cap_ratio | caparray.ratio_err_pct | <= 2.0 % | 1.046 % | 0.921 % | 1.197 % |
| pnp_dvbe | pnparray.dvbe_err_pct | <= 2.0 % | 1.232 % | 1.181 % | 1.388 % |
| pair_cap_sym (project row) | pair_cap.sym_pct | <= 2.0 % | 0.209 % | 0.186 % | 0.224 % |
| mirror_cap_sym (project row) | mirror_cap.sym_pct | <= 2.0 % | 0.256 % | 0.261 % | 0.250 % |

The mirror's figure is its D2 branch (4 units against the reference's 1); D1 reads 0.013 %,
0.016 % and 0.011 %. pair_cap_sym is the larger of the gates' (0.094 to 0.101 %) and the
drains' figure; the drains are balanced by the strip between the two left dummies
(README, sic::pair; section "Matched-net capacitance" below).

## Other figures the benches print

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pair | id_a_ua (either half) | 124.67 | 59.825 | 210.28 |
| mirror | vd0 (V, reference at 20 uA) | 1.2533 | 1.2887 | 1.2113 |
| mirror | err_1_pct (D1) | 0.0131 | 0.0157 | 0.0105 |
| mirror | err_2_pct (D2) | 0.237 | 0.286 | 0.189 |
| resarray | r_unit_ohm (R1 / 2, wiring included) | 1510.2 | 1634.6 | 1387.2 |
| res_gain | r1_ohm (3 strings of 3 units) | 1213.4 | 1334.6 | 1100.9 |
| res_gain | r2_ohm (18 units in series) | 21841 | 24022 | 19815 |
| res_gain | ratio (R2/R1, 18 from the call) | 18.000 | 18.000 | 18.000 |
| caparray | c_group_ff (4 units, wiring included) | 832.80 | 944.86 | 728.47 |
| caparray | c_unit_kit_ff (one kit MIM device, 10 x 10 um) | 206.04 | 234.06 | 179.96 |
| pnparray | dvbe_mv | 54.447 | 42.272 | 72.336 |
| pnparray | (kT/q) ln 8, mV | 53.785 | 41.779 | 71.345 |
| pair_cap | ga_ff, gb_ff | 84.743, 84.661 | 81.439, 81.356 | 86.643, 86.562 |
| pair_cap | da_ff, db_ff | 30.610, 30.674 | 30.044, 30.100 | 30.639, 30.708 |
| mirror_cap | d0_ff, d1_ff | 11.253, 11.282 | 11.371, 11.401 | 11.124, 11.152 |
| mirror_cap | d2_ff | 29.399 | 29.799 | 29.013 |

## Arrays of rows (bench mirror_rows)

Run: `signoff run signoff/sicmatch.toml`, configuration signoff/sicmatch.toml, commit
c30cd38, signoff 1.6c, ngspice-45, the three points of sic::mirror -rows extracted with "rc";
the run ends SIGNOFF PASS. Each cell is diode-connected on D0, every other drain held at
V(D0) through an ideal source; err_pct is the largest |I(Dk) / (ratio_k Iref) - 1| of
its outputs.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| mirror_rows_small_ratio (project row) | mirror_rows.err_small_pct | <= 1.0 % | 0.555 % | 0.645 % | 0.462 % |
| mirror_rows_mid_ratio (project row) | mirror_rows.err_mid_pct | <= 1.0 % | 0.298 % | 0.336 % | 0.261 % |
| mirror_rows_dac_ratio (project row) | mirror_rows.err_dac_pct | <= 1.0 % | 0.079 % | 0.098 % | 0.059 % |

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mirror_rows | vd0_small (V, nfet W 1 L 1, 10 uA) | 1.1028 | 1.1882 | 0.9943 |
| mirror_rows | vd0_mid (V, pfet W 2 L 1, 10 uA out of D0; S at vdd) | 2.0031 | 1.5709 | 2.4763 |
| mirror_rows | vd0_dac (V, nfet W 5 L 7, 1 uA) | 0.8886 | 0.9847 | 0.7552 |

The README (sic::mirror, "Arrays of rows") gives what the errors come from: with "c"
extraction they read 2.7e-5 %, 5.7e-11 % and 9.1e-8 % at tt.

## Wire resistance: before and after

The same benches with "c" (pair, mirror; commit c203892) and with "rc" on the library of
commit def68f5 (resarray, res_gain: the wiring before it was matched). res_gain's row is
new, so its "before" is the def68f5 layout under this configuration.

| row | before | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pair_imbalance | "c", c203892 | 3.5e-6 % | 6.5e-6 % | 4.4e-6 % |
| mirror_ratio | "c", c203892 | 1.4e-9 % | 3.9e-11 % | 6.8e-5 % |
| res_ratio | "rc", def68f5 layout | 0.159 % | 0.147 % | 0.173 % |
| res_gain_ratio | "rc", def68f5 layout | 0.638 % | 0.581 % | 0.702 % |

With "c" a ratio of identical fingers cannot move; with "rc" the mirror's D2 branch reads
0.33 to 0.50 % on the routing of commit 7da8736 and 0.19 to 0.29 % on the mirror-image
routing (commit 57620b8), within its 1.0 % row, and the pair 0.005 % at most. The resistor arrays'
wiring is now the same for every unit (README, sic::resarray, matched wiring): the wiring
per unit of res_gain is 14.3 ohm in R1 and in R2 (it was 31.3 and 23.4 ohm), of the
reference array 39.5 ohm.

The matched wiring costs area (bounding box of the planned shapes, `sic::resarray_plan`,
commit def68f5 against 7da8736; the sign-off's area figures of 7da8736 in brackets):

| cell | before | after |
|---|---|---|
| res_gain | 1061 um2 | 1796 um2 (area_um2 1818.4) |
| reference array | 363 um2 | 443 um2 (453.81) |
| res_small | 153 um2 | 189 um2 (196.42) |

## Stretch rows under mismatch (tt, 30 samples; run of commit 57620b8)

| row | least | largest | sigma |
|---|---|---|---|
| pair_imbalance_mc (pair.imbalance_pct) | 0.091 % | 3.24 % | 0.84 % |
| mirror_ratio_mc (mirror.ratio_err_pct) | 0.083 % | 4.18 % | 1.00 % |

The locked rows are mismatch-free. Under mismatch the reference pair (8 fingers of
4 x 1 um a side) and the reference mirror (units of 2 fingers of 2 x 2 um) move by a few
per cent; a block that needs better sizes its own parameter point.

## Comparisons with a hand calculation

Run: `make check-hand` after `make test`, commit 7da8736 (hand_rc: two sign-off figures
against a hand calculation, for r_unit_ohm and c_group_ff); the per-unit wiring from the
README, section sic::resarray, matched wiring.

| figure | simulated or extracted (tt) | hand | ratio |
|---|---|---|---|
| resarray r_unit_ohm | 1510.2 ohm | 1470.7 ohm (kit head + body, no wiring) | 1.027 |
| caparray c_group_ff | 832.80 fF | 824.18 fF (kit area term, no wiring) | 1.010 |
| pnparray dvbe_mv | 54.447 mV | 53.785 mV ((kT/q) ln 8 at 300.15 K) | 1.012 |
| res_gain wiring of R2's unit 3 | 14.18 ohm | 13.42 ohm (sky130A.tech sheet and contact values) | 1.057 |

## Matched-net capacitance (benches pair_cap, mirror_cap)

The sign-off's figures, on "rc" netlists and with the balancing DB strip, are in the first
table (commit 57620b8). The study below ran on "c" netlists, before the pair and mirror
points were extracted with wire resistance and before the balancing strip; the drains'
difference there, about 4.0 fF, is DA's fifth strip (the gate nets' resistance adds
5.0 fF to each drain under "rc", last paragraph).

Run: `signoff sim signoff/sicmatch.toml pair_cap` and `... mirror_cap` at each corner
("c" extraction). After: commit 66b665e. Before: the library of commit def68f5 with the
benches of commit 66b665e. AC at 1 MHz, 1 V on one net, every other net at AC ground and
at its bias; C = -Im(I) / (2 pi f), devices and wiring.

| row | figure | limit | | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| pair_cap_sym | pair_cap.sym_pct | <= 2.0 % | before | 17.26 % | 17.35 % | 17.16 % |
| | | | after | 18.50 % | 18.57 % | 18.41 % |
| pair_cap_gate_sym (stretch) | pair_cap.gate_sym_pct | | before | 1.68 % | 1.75 % | 1.64 % |
| | | | after | 0.136 % | 0.141 % | 0.133 % |
| pair_cap_drain_sym (stretch) | pair_cap.drain_sym_pct | | before | 17.26 % | 17.35 % | 17.16 % |
| | | | after | 18.50 % | 18.57 % | 18.41 % |
| mirror_cap_sym | mirror_cap.sym_pct | <= 2.0 % | before | 1.40 % | 1.38 % | 1.41 % |
| | | | after | 0.209 % | 0.207 % | 0.212 % |

| bench | figure (fF) | | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pair_cap | ga_ff, gb_ff | before | 85.635, 87.094 | 82.124, 83.583 | 87.623, 89.082 |
| | | after | 85.179, 85.064 | 81.668, 81.553 | 87.167, 87.051 |
| pair_cap | da_ff, db_ff | before | 25.471, 21.721 | 25.852, 22.029 | 25.079, 21.406 |
| | | after | 25.679, 21.670 | 26.060, 21.978 | 25.287, 21.355 |
| mirror_cap | d0_ff, d1_ff | before | 11.025, 11.181 | 11.135, 11.291 | 10.904, 11.060 |
| | | after | 11.208, 11.231 | 11.318, 11.341 | 11.087, 11.110 |
| mirror_cap | d2_ff | before | 18.968 | 19.107 | 18.828 |
| | | after | 28.103 | 28.242 | 27.964 |

At commit 66b665e pair_cap_sym stood on signoff/pending: inp keeps the brief's ABBA, whose
DA had 5 drain strips against DB's 4 (commit 57620b8 adds the balancing DB strip). The
same call with -pattern CC2 (cell drawn by
`sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern CC2 -dummies 2`, put in place of
inp in build/benches/tb_pair_cap.spice, commit 66b665e) reads:

| CC2 at inp's parameters | tt | ss_cold | ff_hot |
|---|---|---|---|
| ga_ff, gb_ff | 85.040, 84.920 | 81.529, 81.409 | 87.028, 86.907 |
| da_ff, db_ff | 21.672, 21.657 | 21.980, 21.965 | 21.357, 21.342 |
| sym_pct | 0.142 % | 0.148 % | 0.138 % |

### Wiring capacitance per net

The capacitors of `signoff extract signoff/sicmatch.toml CELL` (build/extracted/CELL.spice),
summed per net (fF); before at def68f5, after at 66b665e.

| cell | | GA | GB | DA | DB | S |
|---|---|---|---|---|---|---|
| inp | before | 14.004 | 15.463 | 9.783 | 9.161 | 10.115 |
| | after | 13.548 | 13.432 | 9.990 | 9.111 | 15.671 |
| pair_large | before | 22.283 | 25.167 | 14.494 | 14.327 | 14.392 |
| | after | 22.613 | 22.499 | 14.810 | 14.224 | 23.650 |
| pair_small | before | 3.661 | 4.088 | 2.789 | 2.889 | 2.250 |
| | after | 3.137 | 3.120 | 2.669 | 2.645 | 3.702 |

| cell | | D0 | D1 | D2 | D3 | G | S |
|---|---|---|---|---|---|---|---|
| reference mirror | before | 8.247 | 8.404 | 10.456 | | 18.175 | 8.699 |
| | after | 8.430 | 8.453 | 19.591 | | 33.262 | 15.650 |
| mirror_small | before | 2.446 | 2.982 | | | 4.248 | 2.246 |
| | after | 2.431 | 2.938 | | | 7.482 | 4.071 |
| mirror_large | before | 30.620 | 31.926 | 35.106 | 41.190 | 73.574 | 28.566 |
| | after | 30.466 | 32.053 | 34.241 | 38.981 | 131.986 | 52.320 |

The nets on both sides (S; in the mirrors G, and D2 of the reference) carry 1.5 to 1.9
times the wiring they had on one.

### Comparison with a second simulation and a calculation (inp, tt)

Three parts make up the bench's figure for each net, each from its own source:
- devices: the same bench on the schematic netlist
  (`signoff sim signoff/sicmatch.toml pair_cap --schematic`: no wiring, devices with no
  drain or source area, so gate capacitance, overlaps and gate-edge junctions only);
- wiring: the extracted capacitors of the net, summed (table above);
- junction area and outer sidewall: the rest, against the kit's formula.

The calculation uses the kit's model (libs.tech/combined/continuous/models_fet.spice,
pfet_g5v0d10v5 bin for W 4 um, L 1 um, tt): Cox = 3.9 eps0 / toxe (toxe 11.75 nm) =
2.939 fF/um2; Leff = L - 2 dlc = 0.910 um; a finger in saturation: 2/3 Cox W Leff =
7.132 fF plus, at each of its two edges, (cgso + cf + cgsl) W = 0.864 fF; 8 fingers:
70.877 fF. Drain junctions at 2.3 V reverse (body 3.3 V, drain 1.0 V), per strip of
0.37 x 4 um: area 1.48 um2 at cjs / (1 + V/pbs)^mjs (cjs 0.7408 fF/um2); outer sidewall
0.74 um at cjsws / (1 + V/pbsws)^mjsws; gate edges 8 um at cjswgs /
(1 + V/pbswgs)^mjswgs. DA: 5 strips and 10 gate edges (8 fingers of A, 2 dummies); DB: 4
strips and 8 gate edges.

| net | bench | schematic (devices) | wiring | rest | calculated: rest | calculated: total | calculated / bench |
|---|---|---|---|---|---|---|---|
| GA | 85.179 | 71.631 | 13.548 | 0.000 | 0 | 84.425 | 0.991 |
| GB | 85.064 | 71.631 | 13.432 | 0.001 | 0 | 84.309 | 0.991 |
| DA | 25.679 | 12.123 | 9.990 | 3.566 | 3.568 | 25.927 | 1.010 |
| DB | 21.670 | 9.708 | 9.111 | 2.851 | 2.853 | 21.861 | 1.009 |

For the gates, the bench equals the schematic's devices plus the extracted wiring to
0.001 fF. For the drains, the rest (3.566 and 2.851 fF) is the junction area and outer
sidewall that the schematic's devices lack; its calculation agrees to 0.002 fF. The
calculated total (calculated devices: gates 70.877 fF; drains, overlaps and all
junctions, DA 15.937 and DB 12.750 fF; plus the extracted wiring) is within 1 % of the
bench.

With parasitics = "rc" (a configuration that adds `[[cell]]` entries for inp and the
reference mirror, tt), the bench reads GA 84.207, GB 84.089 fF (0.14 %), DA 30.659,
DB 26.664 fF (14.98 %), D0 11.253, D1 11.282 fF (0.26 %). The drains' extra 5.0 fF
comes through the gate nets' resistance: with every resistor of GB set to 1 mohm, DB
reads 21.63 fF again (GA and DA alike). A drain's swing reaches its gates through the
gate-drain capacitance, the gate network's resistance (for GB, 878 ohm between the pin
and the 8 gates together: their mean voltage when each draws an equal current; most of
it the local-interconnect bus, 0.17 um wide and the row long) lets the gates move, and
gm turns that into drain current in quadrature: the same figures at 100 kHz and 10 MHz.
