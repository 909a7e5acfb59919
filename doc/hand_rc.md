# hand_rc: two sign-off figures against a hand calculation

`make check-hand` runs `python3 tools/hand_rc.py build/signoff/sicmatch/spec/values.csv` after the sign-off.
The tool reads the rows r_unit_ohm and c_group_ff at corner tt, netlist layout, from values.csv.
It reads ten values from the kit files under $PDK_ROOT/sky130A/libs.tech/combined, the files the sign-off's tt decks load.
It computes each figure with the models' own formulas, in the nine lines below.
The check passes when simulated / hand lies within 0.9 to 1.1, bounds included, for both figures.

| exit | meaning |
|---|---|
| 0 | PASS: both ratios within 0.9 to 1.1 |
| 1 | FAIL: a ratio outside 0.9 to 1.1 |
| 2 | FAIL, cannot run: values.csv missing, without its header row,where,value,unit,netlist, a row missing at tt or given twice, a figure not in ohm or fF or not from the layout netlist, a value not a finite number; a kit file missing; a subcircuit or kit value missing, given twice or not a number |

## Kit values (tt)

| value | number | file:line under $PDK_ROOT/sky130A/libs.tech/combined |
|---|---|---|
| sw_sky130_fd_pr__res_high_po_rs | 325 ohm/sq | continuous/parameters_res_nom.spice:17 |
| sw_poly_head_res | 1 | continuous/parameters_res_nom.spice:19 |
| sw_polycd | 0 m | continuous/parameters_fet_tt.spice:19 |
| tc1sky130_fd_pr__res_generic_pobody | 0.514e-3 1/C | continuous/models_resistors.spice:79 |
| tc2sky130_fd_pr__res_generic_pobody | 0.122e-5 1/C^2 | continuous/models_resistors.spice:80 |
| rhead_ps (subcircuit sky130_fd_pr__res_high_po) | 345.8312 ohm/sq | continuous/models_resistors.spice:218 |
| tnom (subcircuit sky130_fd_pr__res_high_po, rbody_model) | 30 C | continuous/models_resistors.spice:235 |
| w (subcircuit sky130_fd_pr__res_high_po_0p35) | 0.35 um | rescap/sky130_fd_pr__model__res.model.spice:41 |
| sw_cap_mim_ca | 2e-15 F/um^2 | continuous/parameters_cap_nom.spice:20 |
| sw_cap_mim_dw | 1.5e-7 m | continuous/parameters_cap_nom.spice:21 |

A parameter file writes `{A+corner_factor*B} + process_mc_factor*MC_PR_SWITCH*GAUSS(...)`.
The tool takes A + corner_factor x B with corner_factor 1 and MC_PR_SWITCH 0, the tt decks' values; B is 0.0 in the nom files.
T is 27 C, the specification's corner tt.
The tool reads values only; the nine lines are the formulas of subcircuits sky130_fd_pr__res_high_po (models_resistors.spice:212 to 235) and sky130_fd_pr__cap_mim_m3_1 (models_capacitors.spice:101 to 111) of this kit.

## Hand calculation

| hand term | value |
|---|---|
| r_unit_ohm: weff = w + rbody_dw - 0.0672 max(0.69 - w, 0) + 2 sw_polycd, rbody_dw = -0.001 + sw_polycd x 2e6 | 0.35 - 0.001 - 0.022848 + 0 = 0.326152 um |
| r_unit_ohm: leff = l + 0.247 | 0.51 + 0.247 = 0.757 um |
| r_unit_ohm: head, rhead_ps x sw_poly_head_res x 1 / (weff + 0.1558) | 345.8312 x 1 / 0.481952 = 717.563575 ohm |
| r_unit_ohm: ftemp = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 | T 27 C, tnom 30 C: 0.998469 |
| r_unit_ohm: body, rs x leff / weff x ftemp | 325 x 0.757 / 0.326152 x 0.998469 = 753.171315 ohm |
| c_group_ff: wc = lc = 10 um + sw_cap_mim_dw x 1e6 | 10 + 0.15 = 10.15 um |
| c_group_ff: one unit, sw_cap_mim_ca x wc x lc | 2e-15 F/um^2 x 10.15 um x 10.15 um = 206.045 fF |
| r_unit_ohm: head + body | 1470.734890 ohm |
| c_group_ff: 4 units | 824.180 fF |

The kit values and the terms are the tool's output in the run `make test` at commit 99c0ce2 (kit /opt/pdk).

At commit 8962254, ngspice-45 on the 13 files the tt decks include gave 1470.734890025 ohm for one unit and 206.045 fF for one MIM unit.
That was the test test_hand_figures_match_ngspice_on_the_same_models of that commit, run here: 75 of 75 tests passed.
The lean tool's tests do not run ngspice.

## What each hand figure includes

| figure | includes | leaves out |
|---|---|---|
| r_unit_ohm | head without temperature term; body with tc1, tc2 about tnom 30 C at 27 C; the narrow-width term of weff | the unit's wiring (extracted since commit 02a1333, below); a voltage coefficient (the combined model has none, so the bench's 50 mV does not enter); the capacitors xc0, xc1 (none at DC); mismatch and process spread |
| c_group_ff | 4 units x sw_cap_mim_ca x wc x lc, each side widened by sw_cap_mim_dw (0.15 um) | the group's extracted wiring (8.620 fF, simulated minus hand in both runs below); the two dummy units (both plates on BOT); mismatch and process spread |

Since commit 02a1333 the reference resistor array is extracted with wire resistance (parasitics = "rc" in signoff/sicmatch.toml).
Since commit 7da8736 every unit carries the same wiring in series with it (README, section sic::resarray).
The simulated r_unit_ohm is the hand figure plus the unit's wiring: 39.5 ohm, 2.7 % (README, section sic::resarray, 39.5 ohm per unit of the reference array from the extracted netlist).
The simulated c_group_ff is 4 x 206.045 fF + 8.620 fF.

## Results

| run | configuration | corner | figure | simulated | hand | ratio | verdict |
|---|---|---|---|---|---|---|---|
| `signoff run signoff/sicmatch.toml --only spec`, commit 234b5eb, array extracted "c" | signoff/sicmatch.toml | tt | r_unit_ohm | 1470.734890 ohm | 1470.734890 ohm | 1.000000 | PASS |
| same | same | tt | c_group_ff | 832.799880 fF | 824.180000 fF | 1.010459 | PASS |
| `make test`, commit 99c0ce2, array extracted "rc" | signoff/sicmatch.toml | tt | r_unit_ohm | 1510.215675 ohm | 1470.734890 ohm | 1.026844 | PASS |
| same | same | tt | c_group_ff | 832.799880 fF | 824.180000 fF | 1.010459 | PASS |

The first run's values.csv is the fixture of the tests; the tool on it gives exit 0.
The second run ended SIGNOFF PASS; check-hand gave exit 0.

## What the bounds catch

| case | ratio | verdict |
|---|---|---|
| each figure at hand x 0.9 x (1 + 1e-6), hand x 1.1 x (1 - 1e-6) | 0.900001, 1.099999 | PASS |
| each figure at hand x 0.9 x (1 - 1e-6), hand x 1.1 x (1 + 1e-6) | 0.899999, 1.100001 | FAIL |
| both figures at twice the hand figure | 2.000000 | FAIL |

The tests hold these cases and the exit-2 causes above on tests/cases/hand_rc, and a kit with sw_cap_mim_ca, rhead_ps or parameters_res_nom.spice removed.
The widened sides of the MIM units are 2.9 % of the group: without them c_group_ff reads 808.620 / 824.180 = 0.9811, inside the bounds (arithmetic, no test).
