# hand_rc: two sign-off figures against a hand calculation

tools/hand_rc.py reads r_unit_ohm and c_group_ff at corner tt from the sign-off's spec/values.csv.
It computes each with the model's own formula (the hand calculation) from the kit files that the
sign-off's tt decks load: libs.tech/combined.
It reads the decks of the same run, spec/resarray/tt/run.sp and spec/caparray/tt/run.sp, for their
.include lines, .temp and switches.
The check fails (exit 1) when simulated / hand lies outside 0.9 to 1.1, bounds included.
It exits 2 when it cannot run.

## The run

| item | value |
|---|---|
| configuration | signoff/sicmatch.toml with the stretch rows r_unit_ohm and c_group_ff (below) |
| command | `make lib benches && signoff run signoff/sicmatch.toml --only spec` (signoff 1.6c, ngspice-45, `set num_threads=1` in a .spiceinit) |
| tree | commit 234b5eb (`git archive HEAD`) |
| corner | tt: process tt, 3.3 V, 27 C, res and cap typical |
| case | tests/fixtures/hand_rc/signoff_run/: values.csv, resarray/tt/run.sp, caparray/tt/run.sp of that run |
| hand_rc | `python3 tools/hand_rc.py tests/fixtures/hand_rc/signoff_run/values.csv`: exit 0 |

## Results

| figure | simulated | hand | ratio | bounds | verdict |
|---|---|---|---|---|---|
| r_unit_ohm | 1470.734890 ohm | 1470.734890 ohm | 1.0000 | 0.9 to 1.1 | PASS |
| c_group_ff | 832.799880 fF | 824.180000 fF | 1.0105 | 0.9 to 1.1 | PASS |

Totals: 2 figures at tt, 0 failed: PASS.

Since commit 665b4d8 the reference resistor array is extracted with wire resistance
(parasitics = "rc" in signoff/sicmatch.toml). Since commit 7da8736 every unit carries the
same wiring in series with it (README, sic::resarray, matched wiring). The same
comparison on that configuration (make test, corner tt, the merge of 7da8736 into main):

| figure | simulated | hand | ratio | bounds | verdict |
|---|---|---|---|---|---|
| r_unit_ohm | 1510.215675 ohm | 1470.734890 ohm | 1.0268 | 0.9 to 1.1 | PASS |
| c_group_ff | 832.799880 fF | 824.180000 fF | 1.0105 | 0.9 to 1.1 | PASS |

The 39.5 ohm (2.7 %) over the hand figure is the unit's wiring (head contacts, metal1
stubs, its share of the metal2 links and pin tracks), which the hand figure leaves out;
the README gives 39.5 ohm per unit of the reference array from the extracted netlist.

| hand term | value |
|---|---|
| r_unit_ohm: weff = w + rbody_dw - 0.0672 max(0.69 - w, 0) + 2 sw_polycd | 0.35 - 0.001 - 0.022848 + 0 = 0.326152 um |
| r_unit_ohm: leff = l + 0.247 | 0.51 + 0.247 = 0.757 um |
| r_unit_ohm: head, rhead_ps x sw_poly_head_res x 1 / (weff + 0.1558) | 345.8312 x 1 / 0.481952 = 717.563575 ohm |
| r_unit_ohm: body, rs x leff / weff x ftemp | 325 x 0.757 / 0.326152 x 0.998469 = 753.171315 ohm |
| r_unit_ohm: ftemp = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 | T 27 C, tnom 30 C: 0.998469 |
| r_unit_ohm: head + body | 1470.734890 ohm |
| c_group_ff: wc = lc = 10 um + sw_cap_mim_dw x 1e6 | 10 + 0.15 = 10.15 um |
| c_group_ff: one unit, sw_cap_mim_ca x wc x lc | 2e-15 F/um^2 x 10.15 um x 10.15 um = 206.045 fF |
| c_group_ff: 4 units | 824.180 fF |

## Files the tt decks load

Both tt decks include these files under $PDK_ROOT/sky130A/libs.tech/combined/, in this order,
then the run's cells.spice. The tool follows their own .include lines: 118 files in all.

| file | what the hand calculation takes |
|---|---|
| continuous/parameters_fet_tt.spice | sw_polycd |
| continuous/parameters_res_nom.spice | sw_sky130_fd_pr__res_high_po_rs, sw_poly_head_res |
| continuous/parameters_cap_nom.spice | sw_cap_mim_ca, sw_cap_mim_dw |
| continuous/models_global.spice | nothing (scale 1u: l and w scale alike) |
| continuous/models_fet.spice, models_bjt.spice, models_diodes.spice | nothing |
| continuous/models_resistors.spice | tc1 and tc2 of the poly body; subcircuit sky130_fd_pr__res_high_po |
| continuous/models_capacitors.spice | subcircuit sky130_fd_pr__cap_mim_m3_1 |
| corners/tt.spice, corners/tt/specialized_cells.spice | nothing |
| rescap/res_typical__cap_typical.spice | nothing; it includes rescap/sky130_fd_pr__model__res.model.spice: subcircuit sky130_fd_pr__res_high_po_0p35 |
| rescap/res_typical__cap_typical__lin.spice | nothing (camimc, cpmimc: the combined MIM does not use them) |

Every file the decks load counts: a value given in two loaded files with two values stops the tool (exit 2).

## Kit values (tt)

| value | number | file:line (under $PDK_ROOT/sky130A/libs.tech/combined) |
|---|---|---|
| sw_sky130_fd_pr__res_high_po_rs | 325 ohm/sq | continuous/parameters_res_nom.spice:17 |
| sw_poly_head_res | 1 | continuous/parameters_res_nom.spice:19 |
| sw_polycd | 0 m | continuous/parameters_fet_tt.spice:19 |
| tc1sky130_fd_pr__res_generic_pobody | 0.514e-3 1/C | continuous/models_resistors.spice:79 |
| tc2sky130_fd_pr__res_generic_pobody | 0.122e-5 1/C^2 | continuous/models_resistors.spice:80 |
| rhead_ps (in sky130_fd_pr__res_high_po) | 345.8312 ohm/sq | continuous/models_resistors.spice:218 |
| tnom of rbody_model | 30 C | continuous/models_resistors.spice:235 |
| w of sky130_fd_pr__res_high_po_0p35 | 0.35 um | rescap/sky130_fd_pr__model__res.model.spice:41 |
| sw_cap_mim_ca | 2e-15 F/um^2 | continuous/parameters_cap_nom.spice:20 |
| sw_cap_mim_dw | 1.5e-7 m | continuous/parameters_cap_nom.spice:21 |

| deck value | number | line |
|---|---|---|
| MC_MM_SWITCH | 0 | resarray/tt/run.sp:2, caparray/tt/run.sp:2 |
| MC_PR_SWITCH | 0 | resarray/tt/run.sp:3, caparray/tt/run.sp:3 |
| corner_factor | 1 | resarray/tt/run.sp:4, caparray/tt/run.sp:4 |
| .temp | 27 C | resarray/tt/run.sp:21, caparray/tt/run.sp:21 |

A parameter file writes `{A+corner_factor*B} + process_mc_factor*MC_PR_SWITCH*GAUSS(...)`.
The tool takes A + corner_factor x B; with MC_PR_SWITCH 0 the random term is 0. B is 0.0 in the nom files.

## Formulas

The tool compares each text below, white space and case aside, with the kit's. A difference stops it (exit 2).

| subcircuit | text compared |
|---|---|
| sky130_fd_pr__res_high_po_0p35 | ports r0 r1 sub; one element `x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=NUMBER mult=mult` |
| sky130_fd_pr__res_high_po | ports r0 r1 b; `.param rbody_dw = {-0.001+sw_polycd*2e6}`, `rhead_ps = NUMBER`, `weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}`, `leff = {l+0.247}` |
| | elements exactly `rhead r0 rb rhead_model w = {weff+0.1558} l = 1`, `rbody rb r1 rbody_model w = {weff} l = {leff}`, xc0 and xc1 (sky130_fd_pr__model__parasitic__cap_p2ps to b) |
| | models exactly rhead_model (r: rsh only) and rbody_model (r: rsh, tc1, tc2, tnom = NUMBER), rsh with its mismatch term |
| sky130_fd_pr__cap_mim_m3_1 | ports c0 c1; `.param wc = {w+sw_cap_mim_dw*1e6}`, `lc = {l+sw_cap_mim_dw*1e6}`, `carea = {sw_cap_mim_ca*wc*lc*(1+...MC_MM_SWITCH...)}`; one element `c1 c0 c1 c = {carea}` |

An ngspice resistor with a model: R = rsh x l / w x (1 + tc1 (T - tnom) + tc2 (T - tnom)^2).
ngspice on the 13 files gives 1470.734890025 ohm for one unit and 206.0450000 fF for one MIM
(tests/py/test_hand_rc.py, test_hand_figures_match_ngspice_on_the_same_models).

## What each hand figure includes

| figure | includes | leaves out |
|---|---|---|
| r_unit_ohm | head rhead_ps x sw_poly_head_res / (weff + 0.1558), no temperature term; body rs x leff / weff with tc1, tc2 about tnom 30 C at the deck's 27 C; weff with the narrow-width term -0.0672 (0.69 - w) | the voltage across the unit: the combined model has no voltage coefficient, so 50 mV does not enter; the two capacitors xc0, xc1 (none at DC); mismatch and process spread (switches 0); wire resistance (none extracted) |
| c_group_ff | 4 units x sw_cap_mim_ca x wc x lc, each side widened by sw_cap_mim_dw (0.15 um) | the extracted wiring of the group: 6.270 fF C to BOT and 2.350 fF C to the substrate, 8.620 fF, 1.05 % of the hand figure, in the simulated figure only; the two dummy units (both plates on BOT); mismatch and process spread (switches 0) |

The combined MIM has no perimeter term and no series resistance.
The simulated r_unit_ohm equals the hand figure to 10 digits: the extraction adds nothing at DC.
The simulated c_group_ff is 4 x 206.045 fF + 8.620 fF; the sign-off's cap_ratio row (1.0459 %) is the same wiring.

## What the bounds catch

Each row: the run's simulated figure with one fault, against the hand figure.

| fault | simulated | ratio | verdict |
|---|---|---|---|
| r_unit_ohm twice | 2941.469780 ohm | 2.0000 | FAIL |
| r_unit_ohm half | 735.367445 ohm | 0.5000 | FAIL |
| r_unit_ohm without its head term | 753.171315 ohm | 0.5121 | FAIL |
| r_unit_ohm without its body term | 717.563575 ohm | 0.4879 | FAIL |
| r_unit_ohm from the libs.ref model | 1715.984500 ohm | 1.1668 | FAIL |
| c_group_ff twice | 1665.599760 fF | 2.0209 | FAIL |
| c_group_ff half | 416.399940 fF | 0.5052 | FAIL |
| c_group_ff of one unit, wiring included | 214.664880 fF | 0.2605 | FAIL |
| c_group_ff with its wiring (the run) | 832.799880 fF | 1.0105 | PASS |
| c_group_ff without the widened sides (4 x 200 fF + wiring) | 808.619880 fF | 0.9811 | PASS |

The wiring, 1.05 %, lies inside the bounds.
A missing head term (0.5121) and a factor of 2 (2.0000, 2.0209) are caught.
The widened sides are 2.9 % of the group: the bounds 0.9 to 1.1 do not catch their loss.
The tests hold these cases (tests/py/test_hand_rc.py, test_faults).

## Why the combined files

The sign-off's decks include libs.tech/combined, not the libs.ref models.
The previous tool computed from libs.ref through libs.tech/ngspice; this note keeps its numbers.

| model of one unit at tt, 27 C, 50 mV | head or end | body | unit | simulated / hand |
|---|---|---|---|---|
| libs.ref res_high_po_0p35 (previous hand figure) | 1148.89 ohm | 567.09 ohm | 1715.98 ohm | 0.8571, FAIL |
| libs.tech/combined (the sign-off's, this hand figure) | 717.56 ohm | 753.17 ohm | 1470.73 ohm | 1.0000, PASS |

| model of one MIM unit, 10 x 10 um, tt | area | perimeter | unit | group simulated / hand |
|---|---|---|---|---|
| libs.ref cap_mim_m3_1 (previous hand figure) | 2.00e-15 x 9.975^2 = 199.001 fF | 0.19e-15 x 39.9 = 7.581 fF | 206.582 fF | 1.0078, PASS |
| libs.tech/combined (the sign-off's, this hand figure) | 2e-15 x 10.15^2 = 206.045 fF | none | 206.045 fF | 1.0105, PASS |

The libs.ref resistor has an end term of 589.99 ohm with voltage coefficients and a body of
1112.41 ohm/um x l; its figure differs from the simulated one by 16.7 %. The tool now reads only what the decks load.

## Corner files

The tool reads tt only. The other corners' decks load other parameter and rescap files:

| sign-off corner | res, cap | corner files of libs.tech/combined |
|---|---|---|
| tt | typical | continuous/parameters_fet_tt, parameters_res_nom, parameters_cap_nom; corners/tt.spice, corners/tt/specialized_cells.spice; rescap/res_typical__cap_typical.spice, __lin.spice |
| ss_cold | high, high | continuous/parameters_fet_ss, parameters_res_high, parameters_cap_high; corners/ss.spice, corners/ss/specialized_cells.spice; rescap/res_high__cap_high.spice, __lin.spice |
| ff_hot | low, low | continuous/parameters_fet_ff, parameters_res_low, parameters_cap_low; corners/ff.spice, corners/ff/specialized_cells.spice; rescap/res_low__cap_low.spice, __lin.spice |

## The rows the tool reads

values.csv holds [[spec]] rows only (row,where,value,unit,netlist), not every figure a bench prints.
The run above added these two rows to signoff/sicmatch.toml. The decks feed the benches from {vdd},
so a stretch row runs at all three corners and needs no reason:

```toml
[[spec]]
name = "r_unit_ohm"
figure = "resarray.r_unit_ohm"
stretch = true
unit = "ohm"
about = "one res_high_po_0p35 unit, W 0.35 um, L 0.51 um, 50 mV across it"

[[spec]]
name = "c_group_ff"
figure = "caparray.c_group_ff"
stretch = true
unit = "fF"
about = "group C of 4 cap_mim_m3_1 units of 10 x 10 um, wiring included, 1 MHz"
```

The tool finds the decks in the folder of values.csv (--decks DIR for another folder).
Every deck .include must be cells.spice or a file under $PDK_ROOT/sky130A/libs.tech/combined/
(--pdk-root, default $PDK_ROOT, else /opt/pdk).

## Make target

```make
# Two sign-off figures at tt against a hand calculation from the kit files the decks load
# (doc/hand_rc.md); reads the values.csv and tt decks of the last sign-off run.
check-hand:
	$(PYTHON) tools/hand_rc.py build/signoff/sicmatch/spec/values.csv
```

## Exit 2

| part | causes |
|---|---|
| values.csv | missing, empty, unreadable; other header; a line without 5 fields; a value not a finite number; a row and corner twice; no r_unit_ohm or c_group_ff at tt; a netlist other than layout |
| deck | missing; an .include outside libs.tech/combined/ other than cells.spice; another kit root; no or two .temp; no MC_MM_SWITCH, MC_PR_SWITCH or corner_factor; a switch other than 0 |
| kit | a file missing; a subcircuit missing or defined twice; a value missing, not a number, given with two values, or from a file outside libs.tech/combined/; a formula, element or model text other than the table above |
| other | a hand figure not positive; a usage error; a crash |

## Tests

tests/py/test_hand_rc.py, 75 cases in 9 s:

| what | cases |
|---|---|
| hand formulas against fixed numbers | 7 resistor, 3 MIM, the parameter-file value form |
| kit values, places and hand figures | 1470.734890 ohm, 824.180000 fF; the 13 files each tt deck includes |
| the same files in ngspice | 1470.734890025 ohm, 4 x 206.045 fF, to 1e-9 |
| values.csv and decks of the run | r_unit_ohm PASS 1.0000, c_group_ff PASS 1.0105; decks found next to values.csv; output names files and lines |
| bounds | each figure at 0.9 and 1.1, times 1 +- 1e-6 |
| faults | the 10 rows of "What the bounds catch" |
| exit 2, values.csv | no row, no tt, 4 fields, value not a number, header, schematic netlist, row twice, missing, empty, nan, binary; usage |
| exit 2, decks | resarray or caparray deck missing; libs.ref model included; libs.tech/ngspice corner files included; another kit root; no .temp; MC_MM_SWITCH 1; MC_PR_SWITCH 1; no corner_factor; a kit file missing |
| exit 2, kit | models_resistors, models_capacitors, parameters_res_nom missing; sw_cap_mim_ca missing; sw_poly_head_res not a number; sw_polycd given twice; sw_cap_mim_dw from libs.ref; weff, carea changed; head element removed or changed; tnom removed; tc1 added to the head; an element added to the MIM; wrapper w not a number; MIM defined twice; wrapper missing |
| the fake kit with no change | runs, ratios 1.0000 and 1.0105 |
