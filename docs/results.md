# sicmatch: bench results of the primitives

Run: `signoff sim signoff/sicmatch.toml BENCH` for each bench (extracted netlists; the
same decks as `signoff run`), configuration signoff/sicmatch.toml, commit 7da8736,
signoff 1.6c, ngspice-45. Every point of sic::pair, sic::mirror and sic::resarray is
extracted with wire resistance (parasitics = "rc"); the other cells with "c". Corners: tt
3.3 V 27 C; ss_cold ss 3.0 V -40 C res/cap high; ff_hot ff 3.6 V 125 C res/cap low.
Mismatch rows: 30 fixed-seed samples at tt. `signoff run signoff/sicmatch.toml` on the
same commit: SIGNOFF PASS.

## Rows of the specification

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pair_imbalance | pair.imbalance_pct | <= 0.5 % | 0.0033 % | 0.0019 % | 0.0050 % |
| mirror_ratio | mirror.ratio_err_pct | <= 1.0 % | 0.412 % | 0.497 % | 0.330 % |
| res_ratio | resarray.ratio_err_pct | <= 0.5 % | 0.00075 % | 0.00070 % | 0.00082 % |
| res_gain_ratio (project row) | res_gain.ratio_err_pct | <= 0.5 % | 0.00042 % | 0.00038 % | 0.00046 % |
| cap_ratio | caparray.ratio_err_pct | <= 2.0 % | 1.046 % | 0.921 % | 1.197 % |
| pnp_dvbe | pnparray.dvbe_err_pct | <= 2.0 % | 1.232 % | 1.181 % | 1.388 % |

The mirror's figure is its D2 branch (4 units against the reference's 1); D1 reads 0.026 %,
0.031 % and 0.021 %.

## Other figures the benches print

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pair | id_a_ua (either half) | 124.62 | 59.804 | 210.19 |
| mirror | vd0 (V, reference at 20 uA) | 1.2538 | 1.2891 | 1.2118 |
| mirror | err_1_pct (D1) | 0.0259 | 0.0311 | 0.0209 |
| mirror | err_2_pct (D2) | 0.412 | 0.497 | 0.330 |
| resarray | r_unit_ohm (R1 / 2, wiring included) | 1510.2 | 1634.6 | 1387.2 |
| res_gain | r1_ohm (3 strings of 3 units) | 1213.4 | 1334.6 | 1100.9 |
| res_gain | r2_ohm (18 units in series) | 21841 | 24022 | 19815 |
| res_gain | ratio (R2/R1, 18 from the call) | 18.000 | 18.000 | 18.000 |
| caparray | c_group_ff (4 units, wiring included) | 832.80 | 944.86 | 728.47 |
| caparray | c_unit_kit_ff (one kit MIM device, 10 x 10 um) | 206.04 | 234.06 | 179.96 |
| pnparray | dvbe_mv | 54.447 | 42.272 | 72.336 |
| pnparray | (kT/q) ln 8, mV | 53.785 | 41.779 | 71.345 |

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
0.33 to 0.50 %, within its 1.0 % row, and the pair 0.005 % at most. The resistor arrays'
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

## Stretch rows under mismatch (tt, 30 samples)

| row | least | largest | sigma |
|---|---|---|---|
| pair_imbalance_mc (pair.imbalance_pct) | 0.091 % | 3.24 % | 0.84 % |
| mirror_ratio_mc (mirror.ratio_err_pct) | 0.253 % | 4.16 % | 0.98 % |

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
