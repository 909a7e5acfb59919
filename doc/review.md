# Review table

One row per finding of the design review of the plan (sicmatch: design review of the
plan, DR-1 to DR-9). Each row names the test or run that answers the finding. A row
stays open until that test has run on the built part and met its row.

| finding | what it asks | answered by | status |
|---|---|---|---|
| DR-1 gain resistor mismatch | sigma(gain) <= 0.5 % from wider, several-unit R1 | irs_amp rows gain_mc_lo, gain_mc_hi (30 samples at tt); sizing sigma(gain) against `signoff sim gain --samples 300` | open: sic::resarray draws res_high_po_1p41 units and series-parallel groups (point res_gain: R1 of 9 units as 3 strings of 3); irs_amp and the sizing script are not built |
| DR-2 trim step moves with bias | Iu = VBG/Ru; step 0.20 mV; range +-6.3 mV | irs_amp row offset (7 corners x 30 samples); trim.lsb_uv printed at each corner | open: the bandgap's pnp array (sic::pnparray 1-in-8, row pnp_dvbe met at the three sicmatch corners) is built; trimdac, bandgap and irs_amp are not |
| DR-3 supply budget at ff_hot | idd under the row at all 7 corners | irs_amp row idd; sizing idd table at 7 corners; bw at ss_cold and ss_hot | open: irs_amp and the sizing script are not built |
| DR-4 trim hides the finger-halved fault | offset_sys row; fault on it | irs_amp row offset_sys; [[fault]] pair_finger_halved (fails spec:offset_sys) | open: irs_amp is not built |
| DR-5 pair hand-over and 3-point CMRR | both pairs on over 1.60-1.98 V; 20 mV CMRR sweep | irs_amp row cmrr (20 points, every corner and sample); sizing turn-off table against a DC sweep of the tails | open: irs_amp and the sizing script are not built |
| DR-6 no bench sees a dead bias | power-up from 0 V, 1 us and 1 ms ramps | irs_amp row startup; [[fault]] startup_removed; second review, case 2 (one figure per self-biased circuit) | open: irs_amp is not built |
| DR-7 one R2 unit moves gain < 2 % | the fault drops a unit of R1 | [[fault]] gain_unit_dropped (fails spec:gain_lo or spec:gain_hi) | open: irs_amp is not built |
| DR-8 CI budget | runs x seconds per run, reported each landing | CI time and run count per configuration in each closing note | open: sicmatch figures only (pair bench, 3 runs); trimdac and irs_amp are not built |
| DR-9 DAC units too small at -40 C | units sized at -40 C (>= 70 um2 NMOS or >= 150 um2 PMOS in weak inversion) | trimdac row dnl at the cold corners; `make mc` with 500 samples | open: sic::mirror (the DAC's unit cell) is built; trimdac is not |

## Issue 9: placed primitives, wire resistance, the centroid check, declarations, matched wiring

| section | what it asks | answered by | status |
|---|---|---|---|
| 1 placed symbols netlist their subcircuits (LR-1) | a placed symbol brings the cell's devices into the netlist; a parent of primitives through DRC, LVS and extraction; a fault on fewer fingers | symbols' spice_sym_def (lib/views.tcl), symbols/NAME.spice under [[rebuilt]]; tests/py/test_netlist.py; tools/netlist.sh; cell pair_tail of signoff/sicmatch.toml (examples/pair_tail); [[fault]] pair_tail_fewer_fingers (fails lvs:pair_tail); tcltest place-* | met: pair_tail DRC, LVS (12 devices a side), pex pass; the fault caught |
| 2 matched cells with wire resistance (LR-2) | pair, mirror, resarray rows on "rc" netlists; res_gain ratio row; equal wiring per unit | [[cell]] parasitics "rc" for the 9 points; rows pair_imbalance, mirror_ratio, res_ratio, res_gain_ratio (3 corners); tcltest resarray-wiring-*; README, sic::resarray, matched wiring | met: res_gain_ratio 0.0005 % at most (was 0.64 %); doc/results.md |
| 3 centroid check over every pair and every device (LR-3) | arrays pairwise, mirrors against the reference; a device in no side exits 2; untested cannot-run paths; interdigit of three or more groups | tests/py/test_centroid.py (three sides in every order, real mirror cells, cannot-run cases, capacitor limit cases); [[fault]] centroid_branch_left_out; sic::plan::spread and the interdigit refusal (tcltest plan-*, mirror-interdigit-*, resarray-*); point res_three | met |
| 4 what the project must not test, and what it must declare | no LVS in the project's tests; klayout declared, a missing module exits 2; every Magic warning drawn away or stated | tcltest of resarray, caparray, pnparray without extraction cases; tests/py/test_rings.py (module missing, pinned version); guardring.test gds feedback cases; README, section Warnings of Magic | met: the HVI disagreement drawn away (ndiff_psub -gap 1.2); the dummies' "missing 1 terminal" warnings stated as harmless |
| 5 matched nets carry matched wiring | GA/GB and DA/DB routed alike; capacitance rows at 2 % | rows pair_cap_sym, mirror_cap_sym (benches pair_cap, mirror_cap, 3 corners, "rc"); tcltest plan-route-*, mirror-route-*, plan-abba-strips-2, plan-drains-count-1; tests/py/test_cap_benches.py; README, sic::pair | met: mirror_cap_sym 0.25 to 0.26 %; pair_cap_sym 0.19 to 0.22 % (gates 0.09 to 0.10 %; the drains balanced by a DB strip between the two left dummies, commit 57620b8; before it, 14.98 % at tt) |


## Issue 10: the library as a new user meets it

| section | what it asks | answered by | status |
|---|---|---|---|
| README true and complete | what is built and open; what tclsh gives; where the verdict line is; set-up names signoff, PDK_ROOT, $HOME/.xschem, requirements.txt; one bench by hand; a worked parent example; figures name their runs; version; LICENSE | README sections "What is built", "Tools", "Set-up", "Simulating one bench by hand", "Worked example, by hand"; `make test` prints the verdict line last (build/signoff.txt); examples/pair_tail/layout.tcl runs alone in Magic; LICENSE (Apache-2.0); sicmatch 0.2 (lib/sicmatch.tcl, pkgIndex.tcl) | met: the README's commands run on a fresh clone with an empty HOME (closing note of the issue) |
| help and messages | sic::help; sic::CMD -help from the parser's own list; messages start with the command and option; nearest option; mirror branches named D0, D1; no "No such cell" | lib/options.tcl (rows with meaning); tests/tcl/help.test (help-table-*, help-readme-1 holds the README's option tables to the parser, help-magic-quiet-1, help-magic-redraw-1, nearest-option cases in both orders) | met |
| tclsh writes the views | a call in tclsh writes NAME.sym and NAME.spice, no .mag; an older .mag is kept only beside the same views | sic::emit (lib/views.tcl); tcltest cases per primitive (byte-equal to Magic's views) | met |
| readable symbols | gates left, drains right, source and body top and bottom, D0 beside G, pin directions, a drawing per kind | sic::views::symbol and its layout procs; tests/tcl/views.test (sides per kind, D0 next to G, directions, grid); tests/py/test_netlist.py (every committed symbol netlists each pin on its net; a pin 10 units off floats) | met; crossings of the G wire in a mirror and of a pair's second gate lead stand (no dot) |
| pictures and numbers | a KLayout picture of every reference cell, by a make target; an area table from a named run | tools/render_cells.py (`make pictures`, doc/pictures, text chunks name generator and commit); tools/area_table.py (`make area-table`, doc/area.md); tests/py/test_render_cells.py, test_area_table.py, test_points.py | met |
| one doc folder, lean tools | doc/ only; hand_rc.py in proportion; hand_rc page's commit; Magic batch scripts in proportion | doc/ (docs/ removed, references updated); tools/hand_rc.py 148 lines with tests on both bounds, a factor of 2, a missing input (tests/py/test_hand_rc.py); doc/hand_rc.md names 02a1333; tools/magic_batch.tcl, extract.tcl, gds.tcl 94 lines with their failure tests (test_centroid.py, test_rings.py) | met |

## Issue 11: irs_amp at schematic level

Runs: `make test` at commit caa7167 (signoff run signoff/irs_amp.toml on the block's
schematic netlist, 7 corners); sizing/compare_irs.py --flavor block --corner tt --samples
300 at commit ab9fd94; sizing/size_irs.py all (doc folder, "Sizing of irs_amp").

| finding | what it asks | answered by | status |
|---|---|---|---|
| DR-1 gain resistor mismatch | sigma(gain) <= 0.5 % from the kit's body and head terms | R1 two res_high_po_1p41 units of 86 um in parallel, R2 five in series (irs_gain, one sic::resarray); sizing sigma(gain) 0.150 %; compare_irs 300 samples 0.144 %; `signoff sim signoff/irs_amp.toml gain --schematic --samples 300 --corner tt` (commit 548d0b3) 0.143 % of gain_min, 0.145 % of gain_max, gain 19.838 to 20.026; rows gain_mc_lo/hi/schematic 19.847 to 20.003 (30 samples, tt) | met on the schematic; the layout rows pending |
| DR-3 supply at ff_hot | idd under the row at all 7 corners; bw at ss_cold, ss_hot | sizing idd table (131.8 to 271.9 uA); row idd/schematic 112.0 to 266.2 uA; bw/schematic 7.31 MHz (ss_cold), 7.05 MHz (ss_hot) | met on the schematic without the DAC and the bandgap (their allowance: the sizing page) |
| DR-5 pair hand-over | both pairs on over 1.60-1.98 V at every corner; CMRR over 20 points | level-shifted PMOS pair; sizing turn-off table: NMOS at most 1.215 V, PMOS at least 2.805 V; compare_irs NMOS turn-off 1.147 V predicted, 1.098 V simulated (tt); row cmrr/schematic 70.12 dB worst of 210 samples | met on the schematic |
| LR-5 untrimmed offset | sigma(Vos1 - Vos2) budgeted device by device; the trim step from the reached sigma | sizing offset table by device class (1.64 to 1.77 mV); compare_irs 1.738 mV predicted, 1.769 mV simulated (300 samples, tt); project stretch row untrimmed_sigma/schematic 1.76 to 1.90 mV (30 samples, 7 corners); sizing trim step 190 uV, range +-5.99 mV | measured; the trim range itself (rows offset, dnl) waits for the DAC |
| LR-6 Z replica against X stage | Z carries the X output device's own current | ccii: source follower MX at X, its drain folded through MCG into Z, the bias taken back by a matched source (doc folder, irs_amp page, "Circuit"); sigma(gain) 0.144 % (300 samples) | met on the schematic |
| second review, case 1 | X1, X2, outp, outn settle after small steps of d and VCM | bench settle (benches/tb_irs_settle.sch), project row settle/schematic: 1 at all 7 corners; band 1 % from 318.3 ns | met on the schematic; trim codes 0 and 63 wait for the DAC; the extracted block waits for the layout |
| the mismatch of a multi-finger line | a schematic MC draws mismatch as the layout does | lib/views.tcl writes mult = m on MOS lines (tcltest mirror-spice-mult-1); before it, the kit drew one finger's mismatch per line, and the block's schematic read sigma(Vos1 - Vos2) 5.39 mV against 2.15 mV | met |

## Issue 12, part "The array the library must draw" (LR-4)

| section | what it asks | answered by | status |
|---|---|---|---|
| a two-dimensional common-centroid mirror | sic::mirror -rows N: every branch's centroid at the array's centre in x and y, a ring of dummies, one gate net, each branch's drains on its own track joined across the rows; counts refused by name | sic::plan::grid, rowruns, mosgrid (lib/plan.tcl), sic::mirror_grid (lib/pair.tcl); tests/tcl/rows.test (centroids in x and y over 25 ratio and row counts in both orders, refusals just past a row count, -rows 1 byte for byte, one piece a net); README, sic::mirror, "Arrays of rows" | met |
| three parameter points, the 6-bit array among them | DRC, LVS, extraction and the centroid check clean in x and y; the 6-bit array near square | points mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid (143.400 x 163.580 um, aspect 0.88), mirror_rows_small, mirror_rows_mid in signoff/sicmatch.toml ("rc"); bench mirror_rows, rows mirror_rows_*_ratio; tools/centroid_cells.txt; cases mos_y_at_limit, mos_y_past_limit (tests/py/test_centroid.py) | met: sign-off run at c30cd38 SIGNOFF PASS; ratio errors 0.059 to 0.645 % (limit 1 %); every branch 0 um from D0 |

## Issue 12, parts "The block" and "Sign-off": trimdac on its schematic

Runs: `signoff run signoff/trimdac.toml` at commit 0c6fe79 (the schematic netlist of
`make block B=trimdac`, 7 corners x 30 samples); `signoff sim signoff/trimdac.toml dnl
--schematic --corner tt_cold --samples 300` and the unit bench at 7 corners, commit 0c6fe79
(the doc folder's page "trimdac: the 6-bit trim DAC").

| finding | what it asks | answered by | status |
|---|---|---|---|
| DR-8 CI budget | runs x seconds per run, reported each landing; the MSB-open fault in trimdac.toml | trimdac: 210 ngspice runs per `signoff run`, 30.2 s of wall time and 120 s of CPU on 8 cores (0.57 CPU-s a run); one nominal run with the sign-off's set-up 1.22 to 1.44 s | measured for trimdac on the schematic; after extraction ("c"): one `signoff run signoff/trimdac.toml` with the fault dac_msb_open (caught: fails spec:dnl) 1 min 21 s wall, 8 min 28 s CPU on 8 cores (lead's run at commit bf5379a) |
| DR-9 DAC units too small at -40 C | units sized at -40 C: >= 70 um2 NMOS in weak inversion | unit nfet_g5v0d10v5 W 5 L 7, 2 fingers (70 um2) at Iu 18.9 nA, 8 rows of 8 units (sic::mirror -rows 8); gm/Id 22.39 /V at -40 C (unit bench, 3 cold corners); sigma_u 2.195 %, MSB-step sigma 0.174 LSB predicted, 0.183 LSB over 300 samples at tt_cold; row dnl/schematic least -0.4330 LSB (ss_cold sample 5) over 210 runs | met after extraction (parasitics "c"): dnl least -0.358 LSB (ss_cold sample 13) over 210 runs; `make mc` (500 samples) open |

## Issue 13: the gradient study

Run: `make gradient` at commit beebc02 (the doc folder's page "trimdac: the gradient study").

| section | what it asks | answered by | status |
|---|---|---|---|
| the model | unit positions and bits from Magic's extraction of both DAC layouts; a linear gradient at 0, 45, 90, 135 deg and a bowl; gm/Id from a unit simulation per corner; DNL and INL over 64 codes | tools/gradient.py model on build/gradient/*_flat.ext (tools/extract_flat.tcl); bits traced from each unit's drain through its switch to an output and from the switch's gate to the port b0 .. b5; gm/Id from bench unit at 7 corners | met: both layouts 2 reference and 2 4 8 16 32 64 bit fingers |
| the rule | common centroid below side by side at every angle where side by side exceeds 0.01 LSB | rows of build/gradient/model.json (and, where side by side is under 0.01 LSB, common centroid at most 0.01 LSB); exit 1 on a failure, 2 when no row is compared; fault gradient_cc_side_by_side (signoff/trimdac.toml) | met: 91 compared, 0 failed, 28 not compared (side by side 0 at 90 deg: one row); at 1 mV per 100 um, ss_cold: side by side -3.2751, -2.3165, +2.3147 LSB at 0, 45, 135 deg, common centroid at most 4.62e-04 LSB; the fault caught |
| hand calculation | a 2-bit case, units at known positions, g given | tests/py/test_gradient.py: row2 at 0, 45, 135 deg and column2 at 90 deg, two corners, DNL and INL against the hand formula; the bowl's shifts by hand | met: 1e-9 LSB |
| second simulation | ngspice delvto on the extracted netlist at one angle, tight enough for a factor of 2 or a swapped sign | benches gradient_sbs (1 mV per 100 um) and gradient_cc (5 mV per 100 um), command benches of signoff/trimdac.toml at tt, 0 deg; each alter read back; tools/gradient.py compare (0.05 of the model's largest \|DNL\| plus 0.001 LSB); tests of a factor 2, 0.5 and -1, just past the tolerance, under the resolution, another placement or point | met: trimdac_sbs -2.5551 LSB (model) against -2.5614 LSB (ngspice); trimdac +0.00702 against +0.00723 LSB |
| tests | just past the rule, both placements in both orders, a unit with no branch, a missing or garbled extraction | tests/py/test_gradient.py with tests/cases/gradient/ (row2_wide 0.2 % wider in both orders; no_branch, two_branches, two_sizes, not_binary, missing_bit, no_reference, garbled, hierarchical, empty, missing; bad unit logs; netlists that do not parse); tests/py/test_gradient_probe.py with tests/cases/gradient_probe/ (15 cases of a probe of the first version: a drain on a switch's gate, a switch to no output, a third diffusion, a bit net that is no port, b01, two unit sizes between the layouts, the floor, non-finite gradients, compare's resolution and placement, ngspice errors, report of another point, the bits' names) | met |
| the plot and the report | DNL against code, both placements, by a make target; worst DNL at 1 mV per 100 um per angle, naming the run | `make gradient-doc`: doc/gradient.md, doc/gradient_dnl.svg (generated, first line says so) | met |

## Issue 20: irs_amp rows that the built parts fail

Run: none; documents only. The failures are the issue's own runs, not repeated here.

| finding | what it asks | answered by | status |
|---|---|---|---|
| built parts fail irs_amp rows | the documents say so | README; irs_amp, results and trimdac pages; signoff/pending | open: with the trim DAC, gain_lo (ss_cold), cmrr and settle fail; with extracted primitives, peaking fails |
