# sicmatch

sicmatch 0.2 is a Magic Tcl library of matched layout primitives for SKY130, under the
Apache License 2.0 (LICENSE), as the sky130A kit is. Each command draws one .mag cell and
writes an xschem symbol and a SPICE subcircuit with the same pins in the same order.

What is built, and what is open:

| part | state |
|---|---|
| the six commands (sic::pair, mirror, resarray, caparray, pnparray, guardring) and the placing commands (sic::pins, bbox, parent) | built; 22 parameter points and one example parent cell signed off in signoff/sicmatch.toml (DRC, LVS, extraction, one bench per primitive at 3 corners) |
| irs_amp, the inherent-resistance current-sense amplifier | schematic built (blocks/irs_amp, `make block B=irs_amp`), sized by sizing/size_irs.py; its rows held on the schematic in signoff/irs_amp.toml at 7 corners (primitives' schematic subcircuits, trim pins at 0 A); with the trim DAC on X1 and X2 the gain row fails at ss_cold and the cmrr row fails at codes away from mid-scale, and with the primitives' extracted netlists the peaking row fails at every corner; layout, bandgap and start-up not built, the trim DAC not placed in the block (signoff/pending) |
| trimdac, its 6-bit trim DAC | built and signed off (signoff/trimdac.toml: SIGNOFF PASS): 64 units of 70 um2 in one sic::mirror of 8 rows, PMOS steering switches, 3.3 V inverters, laid out by blocks/trimdac/layout.tcl with its side-by-side variant trimdac_sbs; dnl on the extracted layout (parasitics "c") at 7 corners x 30 samples; fault dac_msb_open caught (the doc folder's page "trimdac: the 6-bit trim DAC") |
| the sizing study | built: sizing/size_irs.py, the doc folder's page "Sizing of irs_amp" |
| the gradient study of the trim DAC | built: tools/gradient.py, `make gradient` (in `make test`): a threshold gradient on the units of both extracted DAC layouts, common centroid against side by side, compared with ngspice; the doc folder's page "trimdac: the gradient study" |
| make mc, the datasheet | not built; rows in signoff/pending |

The library is to be proved by the amplifier with its trim DAC, laid out whole and signed
off after extraction; the plan is the project's architecture page. signoff/pending lists
every row that is unmet or not built; `make pending` prints it.

## Tools this project needs

| tool | for |
|---|---|
| Magic 8.3 with the sky130A kit in $PDK_ROOT (default /opt/pdk) | drawing, DRC, extraction |
| netgen | LVS (run by signoff) |
| xschem | testbench and example netlists (tools/netlist.sh); it exits with no netlist when $HOME/.xschem is missing (tools/netlist.sh and .ci/run make it) |
| ngspice | benches (run by signoff) |
| tclsh 8.6 | unit tests (tests/tcl) |
| python3 with requirements.txt (pytest, klayout): `python3 -m pip install -r requirements.txt` | unit tests (tests/py), own checks (tools/rings.py reads GDS with klayout.db) |
| `signoff`, the sign-off command of this machine | the project's sign-off: `signoff run signoff/sicmatch.toml` |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that all that failed is on signoff/pending. `make test` prints each configuration's verdict line
again at its end (the runs' output stays in build/signoff.txt, build/signoff_irs_amp.txt and
build/signoff_trimdac.txt); signoff/irs_amp.toml ends SIGNOFF OPEN until the block's layout,
trim and bandgap exist; signoff/trimdac.toml ends SIGNOFF PASS.

## Set-up on a fresh machine

    git clone ... sicmatch && cd sicmatch
    export PDK_ROOT=/opt/pdk                     # where sky130A lies (the Makefile's default)
    mkdir -p $HOME/.xschem                       # xschem needs it
    python3 -m pip install -r requirements.txt   # pytest, klayout
    make lib       # draws every parameter point of lib/points.tcl, then the example
                   # parent cells (examples/*/layout.tcl), into build/lib/
    make benches   # netlists the testbenches into build/benches/
    make examples  # netlists the examples' schematics into build/examples/
    make block B=irs_amp  # draws the block's primitives and netlists its schematics
                          # into build/irs_amp/ (B=trimdac: the same for trimdac)
    make test      # the test command: tcltest, pytest, lib, benches, examples, centroid
                   # check, ring and shield check, signoff run signoff/sicmatch.toml, the
                   # hand comparisons (check-hand), the blocks irs_amp and trimdac and
                   # signoff run signoff/irs_amp.toml and signoff/trimdac.toml,
                   # the gradient study (make gradient), signoff/pending, then the
                   # three verdict lines

CI runs `.ci/run`, which installs requirements.txt and calls `make test`.
The bench figures of every primitive at the three corners are in the doc folder's page
"sicmatch: bench results of the primitives".

## Simulating one bench by hand

The benches (benches/tb_*.sch, netlisted to build/benches/) hold no model lines and no
cells: the sign-off supplies the kit's models at the corner, the temperature, the seed and
the extracted cells. After `make lib benches examples`:

    signoff sim signoff/sicmatch.toml pair --corner tt                 # one bench, one corner
    signoff sim signoff/sicmatch.toml pair --corner tt --samples 300   # and 300 mismatch samples
    signoff sim signoff/sicmatch.toml pair --corner tt --schematic     # on the cell's own .spice

Each prints every figure the bench prints and the rows it meets, and says "Not a
sign-off"; the decks and logs stay in build/signoff/sicmatch.sim.BENCH/. The benches'
names are the [[bench]] entries of signoff/sicmatch.toml: pair, mirror, mirror_rows,
resarray, res_gain, caparray, pnparray, pair_cap, mirror_cap.

## The library

    lappend auto_path /path/to/sicmatch/lib
    package require sicmatch
    sic::outdir build/lib
    sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp

![inp](doc/pictures/inp.png)

`package require sicmatch` works in Magic 8.3 and in tclsh 8.6. The parameter points and
the example parent cell pair_tail with its three cells are drawn in one Magic run by
`make lib`.

| where | a primitive's call writes into [sic::outdir] |
|---|---|
| Magic 8.3 | NAME.mag, NAME.sym, NAME.spice |
| tclsh 8.6 | NAME.sym and NAME.spice, the same texts as Magic writes for the call; no NAME.mag (schematic work before layout) |

- tclsh, an older NAME.mag in the folder: kept when the NAME.spice and NAME.sym beside it
  hold the texts the call writes (the same call, drawn before); the call then writes
  nothing and returns NAME. Beside any other views, or none, the call is a Tcl error
  naming the .mag, and writes no file: the three views never disagree in silence.
- tclsh, sic::guardring: reads the wrapped cell's CELL.mag, which Magic draws; without
  it, a Tcl error naming that file.
- sic::parent draws in Magic only; sic::pins and sic::bbox run in both.
- Magic, a name drawn before in the same session: drawn afresh. The older cell of that
  name in memory is deleted or, when another cell in memory places it, renamed
  sic_replaced_N (that cell keeps it as it was).
- A good call prints nothing in tclsh; in Magic no line of error, No such, not found,
  Can't or not saved (tcltest help-magic-quiet-1: inp drawn three times in one session,
  with a wrapper around it before the third).

`sic::help` lists the commands, each with what it draws and its pins. `sic::CMD -help`,
alone, prints that command's option table (option, default, meaning) and draws nothing.
The table is printed from the option list that the command's parser checks; tcltest
help-table-1 to help-table-3 hold the printed tables to it, and help-readme-1 holds the
option column of each table below to it.

A bad call is a Tcl error that starts with the command and the option, names the value
given, and writes no file:

| bad call | message |
|---|---|
| an unknown option | `sic::pair: unknown option -nff (given: 8); did you mean -nf? options: -dev, -w, -l, -nf, -pattern, -dummies, -name; sic::pair -help prints each option's default and meaning`; the suggestion: the options at the least edit distance (Levenshtein, case ignored), at most half the option's length; none when every option is farther (-foo) |
| a device the kit lacks | `sic::pair: option -dev nokit_pfet: not a MOS device that sicmatch draws in sky130A (known: pfet_g5v0d10v5, nfet_g5v0d10v5)` |
| a count the pattern cannot place | `sic::pair: option -nf 3: -pattern ABBA needs an even finger count (2, 4, 6, ...)`; ABAB and AABB the same; CC2 a multiple of 4 (4, 8, 12, ...) |
| a size below the kit's minimum | `sic::pair: option -l 0.4 is below the minimum 0.5 um of nfet_g5v0d10v5` |
| a mirror branch the pattern cannot place | named by its drain, as the pins: `sic::mirror: option -pattern centroid: branch D1 has 1 finger (1 unit of -nf 1); a mirror-symmetric row needs an even count (ratio x nf) in every branch (-ratio {2 1} -nf 1)` |
| a mirror array the rows cannot place | `sic::mirror: option -rows 2 -pattern centroid: branch D1 has 1 finger (1 unit of -nf 1); a point-symmetric array needs an even count (ratio x nf) in every branch (-ratio {2 1 1} -nf 1)`; `sic::mirror: option -rows 4: the 15 units of -ratio {1 2 4 8} do not fill 4 rows of whole units; -rows must divide 15 (1, 3, 5 or 15)`; `sic::mirror: option -rows 2: -pattern interdigit draws one row; -rows 2 and more take -pattern centroid` |
| `-help` with other options | no help: the option -help is unknown, or has no value |

### sic::pair

| option | default | meaning |
|---|---|---|
| -dev | required | pfet_g5v0d10v5 or nfet_g5v0d10v5 |
| -w | 1 | finger width, um (>= 0.42, on the 0.005 um grid) |
| -l | the kit's minimum (0.5) | finger length, um |
| -nf | 2 | fingers of each device |
| -pattern | ABBA | ABBA, ABAB, AABB or CC2 (AABBBBAA; -nf a multiple of 4), letters per finger |
| -dummies | 1 | dummy fingers at each row end |
| -name | from the parameters | cell name |

Pins, in order: DA DB GA GB S B (drain A, drain B, gate A, gate B, common source, body).

What it draws: one row of fingers, gates vertical. Two neighbouring fingers share a
diffusion strip when it is the common source or the drain of their one device; elsewhere
the diffusion breaks (ABAB breaks after each AB; ABBA, AABB and CC2 are one diffusion).
Dummy fingers close both row ends; their gates and outer strips are on the body.

The routing of device A lies below the row and that of device B above it, mirror images
about the row's centre line; the common source and the body are on both sides. Each
side, from the diffusion outward:

| place | below (A) | above (B) |
|---|---|---|
| contact band: strip local interconnect to metal1 | DA and S strips | DB and S strips |
| gate pick-up row: local-interconnect bus from a metal1 riser left of the row to the row's last active finger | GA | GB |
| dummy pick-up row, local interconnect to the tap | body | body |
| metal2 tracks, from the row outward | S, DA, GA | S, DB, GB |
| body tap (n-tap in the n-well for pfet, p-tap for nfet), metal1 | B | B |

The body strips reach both taps on metal1; a metal1 riser right of the row joins the
taps, and each tap's metal1 is doubled on metal2. Pin labels: every pin at the left end
of each of its tracks (S on both sides; DA, GA below; DB, GB above); B on the lower
tap's metal1 and on each tap's metal2, so that a parent reaches every pin on metal2
from either side (sic::pins). Over the gates and diffusion lie only poly and local
interconnect, so a shield fits on metal1 or above.

GA and GB, and DA and DB, have the same layers, lengths and neighbours, up to the x
positions of their fingers and strips (tcltest plan-route-*). The strip count is the
pattern's: with nf = 2n fingers a side, one ABBA diffusion ends on drain strips of A, so
DA has n + 1 drain strips against DB's n (inp: 5 against 4), each with its junction, its
gate edges and its wiring. With -dummies 2 or more the row balances them: the strip
between the two outermost dummies at the left end is a drain strip of B, with a dummy
gate (on the body, off) at each of its edges, as DA's end strips have. Both drains then
have n + 1 strips and equal gate edges; the two dummies at that end are a B-DB device and
a DB-DA device, both with the gate on B, in the .spice as in the layout (tcltest
plan-abba-strips-2, plan-drains-count-1, plan-route-mirror-4). With -dummies 1 there is
no place for it, and DA keeps its extra strip. CC2 (A A B B B B A A: two fingers of one
device share each drain strip; the row ends on source strips) gives each drain n strips
with no balancing strip. DC currents are equal either way.

Capacitance of the matched nets of inp: bench pair_cap (AC at 1 MHz on the extracted
cell, devices and wiring; the bias of tb_pair), configuration signoff/sicmatch.toml,
corner tt. Before: the library of commit def68f5 with the bench of commit 66b665e ("c");
mirror images: commit 66b665e ("c"); balanced: the sign-off's run of `make test` at
commit 57620b8 ("rc", tt):

| inp | C(GA) fF | C(GB) fF | gates | C(DA) fF | C(DB) fF | drains |
|---|---|---|---|---|---|---|
| before (gate B's pick-up row farther out; tracks S DA DB GA GB) | 85.635 | 87.094 | 1.68 % | 25.471 | 21.721 | 17.26 % |
| mirror images | 85.179 | 85.064 | 0.14 % | 25.679 | 21.670 | 18.50 % |
| balanced, "rc" | 84.743 | 84.661 | 0.10 % | 30.610 | 30.674 | 0.21 % |

The row pair_cap_sym (max 2 %) takes the larger of the two: 0.21 % at tt, 0.19 % at
ss_cold, 0.22 % at ff_hot. Before the balancing strip, DA's fifth strip added 4.01 fF at
tt ("c"): 0.72 fF of junction area and outer sidewall, 2.42 fF at its two gate edges
(overlap and gate-edge junction), 0.88 fF of wiring; no routing alone could take the
drains under 2 %. Under "rc" each drain reads 5.0 fF more than under "c": a drain's swing
reaches its gates through the gate-drain capacitance, and the gate bus's resistance
(about 880 ohm, mostly the 0.17 um local-interconnect bus) lets them move ("sicmatch:
bench results of the primitives", section "Matched-net capacitance").

Extraction warning, -dummies 2 and more (inp, pair_large, mirror_large, mirror_rows_mid): a dummy finger
whose two diffusion strips are both on the body (at both ends of a mirror, at the right
end of a pair) has the body on its strips, its gate and its well. The two strips are one
node, so Magic extracts them as one terminal and prints "device missing 1 terminal;
connecting remainder to node B" (once per such finger); it writes the device with drain
and source on B (as=0 ps=0 on one side). That is the device as drawn and as the
schematic lists it: every terminal on B. It carries no current, and its junctions and
gate lie between B and B, so no other net sees it; LVS drops it as a shorted dummy. The
innermost dummy has a drain or the source on its inner strip, and no warning.

The parameter points (lib/points.tcl), all cells of signoff/sicmatch.toml:

| cell | call |
|---|---|
| inp | `sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp` |
| pair_small | `sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pair_small` |
| pair_large | `sic::pair -dev nfet_g5v0d10v5 -w 2 -l 1 -nf 16 -pattern ABBA -dummies 2 -name pair_large` |
| mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid` |
| mirror_small | `sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small` |
| mirror_large | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 4 -ratio {1 2 4 8} -pattern centroid -dummies 2 -name mirror_large` |
| mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid | `sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8` |
| mirror_rows_small | `sic::mirror -dev nfet_g5v0d10v5 -w 1 -l 1 -ratio {1 1 2} -pattern centroid -rows 2 -name mirror_rows_small` |
| mirror_rows_mid | `sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 1 -ratio {1 2 4 8} -pattern centroid -rows 3 -dummies 2 -name mirror_rows_mid` |
| inp_pdiff_nwell_met1 | `sic::guardring -around inp -kind pdiff_nwell -shield met1` |
| gr_mirror | `sic::guardring -around mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid -kind ndiff_psub -shield none -name gr_mirror` |
| gr_pair_large | `sic::guardring -around pair_large -kind ndiff_psub -shield met2 -name gr_pair_large` |
| resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit | `sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit` |
| res_small | `sic::resarray -dev res_high_po_0p69 -l 2 -groups {A 2 B 2 D 2} -pattern centroid -name res_small` |
| res_gain | `sic::resarray -dev res_high_po_1p41 -l 4 -groups {R1 9 R2 18 D 2} -connect {R1 3s} -pattern interdigit -name res_gain` |
| res_three | `sic::resarray -dev res_high_po_0p69 -l 2 -groups {A 4 B 4 C 4 D 2} -pattern interdigit -name res_three` |
| caparray_cap_mim_m3_1_10x10_C_4_D_2_r1 | `sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}` |
| cap_small | `sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -name cap_small` |
| cap_large | `sic::caparray -dev cap_mim_m3_1 -unit 5x5 -groups {A 4 B 4 C 8 D 20} -name cap_large` |
| pnparray_pnp_05v5_1in8 | `sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8` |
| pnp_1in24 | `sic::pnparray -dev pnp_05v5 -n 24 -pattern 1-in-24 -name pnp_1in24` |
| pnp_dummy | `sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 1 -name pnp_dummy` |

Area of every parameter point: the doc folder's area table, from the sign-off run of commit c30cd38.

### sic::mirror

    sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid

![mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid](doc/pictures/mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid.png)

| option | default | meaning |
|---|---|---|
| -dev | required | pfet_g5v0d10v5 or nfet_g5v0d10v5 |
| -w, -l | 1, the kit's minimum | finger width and length, um |
| -ratio | {1 1} | units of each branch, the reference first; positive integers |
| -nf | 2 | fingers of one unit |
| -pattern | centroid | centroid (mirror-symmetric row), interdigit (units spread in proportion, every two branches within one finger pitch), sidebyside (each branch's units together, in branch order) |
| -rows | 1 | rows of units: 1, one row; N >= 2 (-pattern centroid), a point-symmetric array of N rows (below); N must divide the unit count |
| -dummies | 1 | dummy fingers at each row end; with -rows N >= 2, also as many dummy rows at the bottom and at the top |
| -name | from the parameters | e.g. mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid; _rowsN before _centroid when -rows is not 1 |

Pins, in order: D0 D1 ... (one drain per branch, D0 the reference), G, S, B. The row is
drawn as for sic::pair. A centroid row needs an even finger count per branch (ratio x nf):
its left half spreads half of each branch's fingers in proportion, and its right half is
the mirror image, diffusion breaks included.

Routing (sic::mirror_sides): branches of equal unit count are paired in branch order; each
pair has one drain below the row and the other above it, at the same track place. When
the mirror has a pair, every other drain has its strips contacted and a track on both
sides, so that the two drains of a pair meet the same neighbours; with no pair, the drains
alternate below and above. S and G have a track on both sides, G a pick-up row on each.
Tracks from the row outward: S, the paired drains, the other drains, G. Each track
carries its pin's label; the body is labelled as in sic::pair.

| ratio | below | above |
|---|---|---|
| 1 1 4 (the reference) | S D0 D2 G | S D1 D2 G |
| 1 2 | S D0 G | S D1 G |
| 1 2 4 8 | S D0 D2 G | S D1 D3 G |

Capacitance of the reference mirror's drains: bench mirror_cap (AC at 1 MHz on the
extracted cell; G and every drain at V(D0) of a diode-connected copy at 20 uA),
configuration signoff/sicmatch.toml, corner tt; after: commit 66b665e; before: the library
of commit def68f5 with the bench of commit 66b665e. Row mirror_cap_sym (max 2 %):
|C(D0)/C(D1) - 1|, the two branches of one unit.

| reference mirror | C(D0) fF | C(D1) fF | mirror_cap_sym | C(D2) fF |
|---|---|---|---|---|
| before (tracks S D0 D1 D2 G above the row) | 11.025 | 11.181 | 1.40 % | 18.968 |
| after | 11.208 | 11.231 | 0.21 % | 28.103 |

D2, on both sides, carries 9.1 fF more than with one track. The cells grow: bounding box
of the reference mirror 351.8 to 418.9 um2, mirror_small 76.0 to 89.0 um2, mirror_large
1576.6 to 1757.9 um2; the pairs shrink a little (inp 364.3 to 356.2 um2).

An interdigit row is planned in units two ways, and the one whose two furthest branches'
centroids lie closer is drawn (on a tie, the first):

| row | order of the units |
|---|---|
| in proportion | at each place, the branch furthest behind its share (ties: the branch listed first) |
| mirrored | the left half spreads half of each branch's units (rounded down) in proportion; the right half is its mirror image; the last unit of each branch of odd count stands in a middle block, the largest counts outermost |

Every two branches' centroids must lie within one finger pitch: their distance in units
times -nf, and again in the drawn row, where a diffusion break moves the fingers after it
0.79 um (a strip and the break gap) further right. A call past either is a Tcl error
naming -pattern interdigit, the two drains and their distance in finger pitches, and
saying to use -pattern centroid; no file is written. Examples:

| -ratio, -nf | interdigit |
|---|---|
| {1 2}, 1 (mirror_small) | B A B |
| {2 2 2}, 2 | A A B B C C C C B B A A |
| {3 3 3}, 1 | A B C A C B C B A (0.67 finger pitch between A and B) |
| {3 3 3}, 2 | refused: D0 and D1 1.33 finger pitches apart |
| {1 1 4}, 2 | refused: D0 and D1 2 finger pitches apart |
| {1 3}, 1, -l 0.5 | refused: 0.67 finger pitch by units, 1.27 in the drawn row |

#### Arrays of rows: -rows N

    sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8

![mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid](doc/pictures/mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid.png)

With -rows N (N >= 2, -pattern centroid) the T units (the sum of -ratio) stand in N rows
of C = T / N units, in a ring of dummies (sic::plan::grid, sic::plan::mosgrid):

- Point symmetry: finger i of row r belongs to the branch of finger F-1-i of row N-1-r
  (F = C x nf fingers a row). Every branch's centroid lies on the array's centre, in x
  and in y.
- A branch of an even unit count stands in whole units. A branch of an odd count splits
  one unit into two halves of nf/2 fingers at point-symmetric places; two such branches
  share one unit's place, half each. When the number of such branches is odd, T is odd,
  so N and C are odd, and one of them (the reference D0 when it is one) is the centre
  unit of the middle row.
- Places are taken nearest the array's centre first (distance in places, a place one
  unit wide and one row high): the reference's, the shared places, then the other
  branches' units spread in proportion, each branch's units shared left and right of
  the centre column in proportion to the places there (within one unit).
- Accepted: every branch's finger count (ratio x nf) even, as in a centroid row, and N
  dividing T. Anything else is refused, no file written (bad calls above).

| -ratio, -nf, -rows | accepted | placement |
|---|---|---|
| {1 1 2}, 2, 2 (mirror_rows_small) | yes | D0 and D1 share a place; D2 a unit a row |
| {1 2 4 8}, 2, 3 (mirror_rows_mid) | yes | D0 the centre unit of the middle row |
| {1 1 2 4 8 16 32}, 2, 8 (the 6-bit array) | yes | 8 rows of 8 units; D0 and D1 share the place left of the centre in row 3 (and its image right of it in row 4) |
| {1 2 4 8}, 2, 4 | no: 4 does not divide 15 | -rows 3, 5 or 15 |
| {2 1 1}, 1, 2 | no: D1 has 1 finger | -nf 2 |

The 6-bit array by branch (k for Dk, . a dummy), the top row first:

    ..................
    .6655445555445566.
    .6666335566666666.
    .6666446655665566.
    .2266556601664433.
    .3344661066556622.
    .6655665566446666.
    .6666666655336666.
    .6655445555445566.
    ..................

What each row is:

- Each row of units is drawn as sic::mirror draws one row: the tracks of
  sic::mirror_sides (every row has them all), -dummies dummy fingers at each end.
- -dummies dummy rows close the array at the bottom and at the top: as many fingers as
  a row of units with its end dummies, gates on B, strips alternately on B and on S (a
  finger between two strips of one net extracts with a missing terminal), an S track
  on each side.
- A row's upper body tap is the next row's lower tap; the body risers right of the rows
  make one line.
- Every row breaks its diffusion at the same places: where a shared place needs a break
  (between its two halves) and at its mirror image. Finger i of every row, dummy rows
  included, lies at one x; every row has one length.
- Each net's tracks are joined across the rows by a metal1 column left of the rows, a
  via1 at each of its tracks: S, G, then D0, D1, ... The drains' columns are alike
  (0.26 um, 0.6 um apart); the S column is 0.25 um a row wide (2.0 um at 8 rows), as S
  carries every unit's current.

| cell | rows x units | bounding box um | aspect (width / height) |
|---|---|---|---|
| mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid | 8 x 8 | 143.400 x 163.580 | 0.88 |
| mirror_rows_small | 2 x 2 | 14.270 x 29.600 | 0.48 |
| mirror_rows_mid | 3 x 5 | 25.290 x 56.680 | 0.45 |

(the area table, sign-off run of commit c30cd38). The same 6-bit mirror in one row is
994.6 x 13.8 um (72:1, architecture, section 4). Of the row counts that divide 64, 8 is
the one nearest square: the planner's bounding box is 260.3 x 91.5 um (2.84) at 4 rows,
143.4 x 163.6 um (0.88) at 8, 86.4 x 307.6 um (0.28) at 16.

Ratio error of each point (bench mirror_rows: each cell diode-connected on D0, every
other drain held at V(D0); largest |I(Dk) / (ratio_k Iref) - 1|; extracted with "rc";
the sign-off run of `signoff run signoff/sicmatch.toml` at commit c30cd38; rows
mirror_rows_small_ratio, mirror_rows_mid_ratio, mirror_rows_dac_ratio, each at most 1 %,
the bar of the locked mirror_ratio row):

| cell | Iref | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| mirror_rows_small (nfet W 1 L 1) | 10 uA | 0.555 % | 0.645 % | 0.462 % |
| mirror_rows_mid (pfet W 2 L 1) | 10 uA | 0.298 % | 0.336 % | 0.261 % |
| the 6-bit array (nfet W 5 L 7) | 1 uA | 0.079 % | 0.098 % | 0.059 % |

- With "c" extraction (a copy of the configuration with parasitics "c", tt) the three read
  2.7e-5 %, 5.7e-11 % and 9.1e-8 %: the errors are the wiring's.
- The 6-bit array with a source column 0.26 um wide reads 0.494 % at tt; 2 um, 0.079 %;
  4 um, 0.069 % (the library of commit c30cd38 with that width drawn, tt). At 0.26 um the
  extracted sources of its fingers lay between 0.84 and 2.85 mV, the column's drop; point
  symmetry cancels only its linear part.
- mirror_rows_small: D0's and D1's fingers share one source strip between them (the break
  of their place lies on their drain side); D2's fingers each have a strip of their own,
  at the row end and at the break. That strip's local interconnect carries twice the
  current: the sources of D0's and D1's fingers read 1.82 to 1.90 mV, D2's 1.15 to 1.25
  mV (tt, the extracted netlist); D2 reads 0.555 % high.

### sic::guardring

    sic::guardring -around inp -kind pdiff_nwell -shield met1

![inp_pdiff_nwell_met1](doc/pictures/inp_pdiff_nwell_met1.png)

| option | default | meaning |
|---|---|---|
| -around | required | a cell drawn before into the same [sic::outdir] |
| -kind | pdiff_nwell | pdiff_nwell (pfet cells) or ndiff_psub (nfet cells) |
| -shield | none | met1, met2, met3 or none |
| -body | B | the wrapped cell's body pin, on metal1 |
| -gap | 0.5 (pdiff_nwell), 1.2 (ndiff_psub) | um from the wrapped cell's outline to the inner ring; below 1.1 on ndiff_psub, Magic's GDS writer reports an HVI disagreement (Warnings of Magic) |
| -shield_margin | 0.1 | um by which the plate overhangs the gates and diffusion |
| -name | CELL_KIND_SHIELD | cell name |

What each kind draws (each ring: 0.41 um of tap diffusion, a row of contacts on each side,
a closed local-interconnect loop and a closed metal1 loop):

| kind | inner ring | outer ring | well |
|---|---|---|---|
| pdiff_nwell | n-tap, strapped on metal1 to the body pin | p-tap on the substrate, pin SUB | the wrapper's n-well covers the inner ring and joins the cell's |
| ndiff_psub | p-tap, strapped on metal1 to the body pin (the substrate) | n-tap, pin NWELL (to the supply) | an n-well ring under the outer ring only |

The shield is one plate over the bounding box of the wrapped cell's gates and diffusion,
on its own pin SH. The library's rows keep metal1 and above off their devices, so any of
met1 to met3 fits; the command refuses a plate within 0.28 um of the wrapped cell's own
metal on that layer. Pins, in order: the wrapped cell's pins, SUB or NWELL, then SH.

### sic::resarray

    sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit

![resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit](doc/pictures/resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit.png)

| option | default | meaning |
|---|---|---|
| -dev | required | res_high_po_0p35, 0p69, 1p41, 2p85 or 5p73 |
| -units | the sum of -groups | unit count; -groups must add up to it |
| -groups | required | group names and unit counts; D is the dummies, half at each row end |
| -l | one square (w + 0.16, at least 0.51) | extracted unit length, um (the drawn body is 0.16 um shorter) |
| -pattern | interdigit | interdigit (units spread in proportion, every two groups within one unit pitch) or centroid (mirror-symmetric; even counts) |
| -connect | every group series | {G series\|parallel\|Ns ...}; Ns: strings of N in series, the strings in parallel |
| -dummy_net | SUB | the net of both heads of every dummy (only SUB is drawn so far) |
| -name | from every drawing parameter | cell name |

Units stand side by side, 0.48 um apart, each a body between two contact heads. Each link
of a group is a metal2 track above or below the row, reached from the heads by metal1
stubs; tracks share a row where their spans do not meet; inner links keep their names
(G_nK) as labels. G_A tracks end at the cell's left edge and G_B tracks at its right edge,
each with its pin label at that end. A p-tap ring closes the cell (pin SUB). Pins, in
order: G_A G_B of each group, then SUB.

#### Matched wiring

Every unit carries the same wiring in series with it. A group's resistance is then its
series units over its parallel strings times one unit with its wiring, and a ratio of
groups is a ratio of unit counts, for any -connect. The amplifier's gain network is to be
drawn by this command, so it will follow the same rule.

| part | how it is drawn |
|---|---|
| head to track | the same in every head: the head's metal1 continued as a stub as wide as it (w - 0.1 um, at least 0.32 um); one via1 area, stub - 0.06 um by 0.94 um, at the track |
| link | metal2, 1.0 um wide; it carries one string's current |
| pin track | metal2, 1.6 um wide for each string it joins (res_gain R1_A and R1_B: 3 strings, 4.8 um); G_A from the left edge, G_B to the right edge, so the strings of a group see the same bus length between the pins |
| what still differs between heads | the stub's length (the rows between a head and its track; 0.125 ohm/sq of metal1) and the tracks' resistance (link spans, pin tracks) |
| how it is evened out | a model of each group's wiring per unit (stub lengths, link spans, pin tracks with their current shares; the sheet values of sky130A.tech) picks the rows' order on each side and how deep each group's pin junctions sit in its pin tracks; a pin track is widened where a group needs more depth than it has. The plan returns the model (`wiring`). Over the test sweep of tests/tcl/resarray.test (9 group sets, both patterns, series, parallel and Ns) every group's modelled wiring per unit lies within 0.004 ohm of the others (test resarray-wiring-sweep-1 holds it to 0.01 ohm). |

Per-unit wiring resistance: the extracted resistance of a group (parasitics "rc") less the
same group simulated on the cell's schematic (`signoff sim ... --schematic`, no wiring),
over its units in series per string. Run: `signoff sim signoff/sicmatch.toml resarray` and
`res_gain`, with and without --schematic, configuration signoff/sicmatch.toml, corner tt,
commit 7da8736. The extracted wiring is the same netlist at every corner; only the units
change.

| cell | unit | group | with wiring | without | wiring per unit |
|---|---|---|---|---|---|
| res_gain | res_high_po_1p41, l 4 um | R1, 3 strings of 3 | 1213.4 ohm | 1199.1 ohm | 14.3 ohm |
| res_gain | res_high_po_1p41, l 4 um | R2, 18 in series | 21841 ohm | 21584 ohm | 14.3 ohm |
| reference (R1 2, R2 20) | res_high_po_0p35, l 0.51 um | R1, 2 in series | 3020.4 ohm | 2941.5 ohm | 39.5 ohm |

Before the wiring was matched (commit def68f5 drawn, extracted "rc"), res_gain's R1 carried
31.3 ohm and R2 23.4 ohm a unit: R2/R1 read 17.885 (-0.64 %) at tt. With matched wiring
it reads 18.000 (0.0005 % at most) at tt, ss_cold and ff_hot (sicmatch: bench results of the
primitives, section "Wire resistance: before and after").

Hand comparison, one unit's path: unit 3 of res_gain (in R2), its top head on link R2_n0
(row 5.2 um out), its bottom head on link R2_n1 (row 8.6 um out). Values of Magic's
extraction rules (sky130A.tech, extract section, typical); contact cuts counted by the
kit's cut rules (mcon 0.17 um at 0.19 um; via1 0.15 um at 0.17 um, 0.055 um border):

| segment | hand |
|---|---|
| bottom head: local interconnect from the body edge, where Magic places this head's terminal, to the head's contact centre: 1.08 um of 1.41 um at 12.8 ohm/sq | 9.80 ohm |
| mcon: 24 cuts (1.25 x 1.99 um) at 9.3 ohm, each head | 2 x 0.39 ohm |
| metal1 from the head's contact centre to the via1 centre, 1.31 um wide, 0.125 ohm/sq: 7.38 um (top), 10.78 um (bottom) | 0.70 + 1.03 ohm |
| via1: 12 cuts (1.25 x 0.94 um) at 4.5 ohm, each head | 2 x 0.38 ohm |
| metal2: half of each link, 3.78 um and 1.89 um between via1 centres, 1.0 um wide, 0.125 ohm/sq | 0.24 + 0.12 ohm |
| total | 13.42 ohm |
| extracted, that unit: half of link R2_n0 (4.17 ohm) and of link R2_n1 (24.19 ohm); `signoff extract signoff/sicmatch.toml res_gain`, commit 7da8736 | 14.18 ohm |
| extracted / hand | 1.057 |

Each head reads 0.38 ohm over the hand figure in the extraction, top and bottom alike; where
it lies was not found. Magic places the top head's terminal at the head's centre and the
bottom head's at the body edge, so only the bottom head carries the 9.8 ohm of local
interconnect; the kit's model of the unit holds its heads already (rhead). That part is the
same in every unit, so no ratio moves with it. A res_high_po_0p35 head reads about 20 ohm in
the extraction, at both heads.

An interdigit row is planned as sic::mirror's (a unit for a branch, the groups in -groups
order), and every two groups' centroids must lie within one unit pitch; a call past it is a
Tcl error naming -pattern interdigit, the two groups and their distance in unit pitches, and
saying to use -pattern centroid; no file is written. Three groups of 4 units (res_three)
draw D A B C A B C C B A C B A D; A 3, B 3, C 3 draw A B C A C B C B A (0.67 unit pitch
between A and B); A 1, B 1, C 3 is refused (C and A 1.33 unit pitches apart).

### sic::caparray

    sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}

![caparray_cap_mim_m3_1_10x10_C_4_D_2_r1](doc/pictures/caparray_cap_mim_m3_1_10x10_C_4_D_2_r1.png)

| option | default | meaning |
|---|---|---|
| -dev | required | cap_mim_m3_1 |
| -unit | required | WxL in um, each side 3.2 to 30 |
| -groups | required | group names and unit counts; D is the dummies (even count) |
| -rows | 1 up to 8 units, else the divisor nearest the square root | rows of the grid |
| -pattern | centroid | centroid, the only pattern: every group point-symmetric about the grid's centre |
| -name | from every drawing parameter | cell name |

Placement is point-symmetric about the grid's centre: dummies take the outermost mirror
pairs (the outer ring first), the groups share the rest from the centre outwards. Each top
plate is contacted by a 0.6 um strip beside its middle, under the buses only; each row
carries one metal5 bus per group across its plates, and each unit meets its own group's
bus through one via4, the same for every unit. The bottom plates of a row are one metal3
strip; the strips meet at the right (pin BOT). Pins: one top plate per group, then BOT.
The plates carry as little metal4 as the contact needs: Magic's extraction counts metal4
over a plate as coupling to its bottom plate, on top of the MIM device.

### sic::pnparray

    sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8

![pnparray_pnp_05v5_1in8](doc/pictures/pnparray_pnp_05v5_1in8.png)

| option | default | meaning |
|---|---|---|
| -dev | required | pnp_05v5 |
| -n, -pattern | 8, 1-in-8 | 1-in-N: an s x s grid, s odd, s*s = N + 1 (8, 24, 48) |
| -dummies | 0 | rings of dummy units (emitter on the base) around the grid, at most 2 |
| -emitter | 3p40 | 3p40 (3.40 um emitter) or 0p68 (0.68 um) |
| -name | from the parameters | cell name |

Each unit is drawn by the library: a square p+ emitter in its own n-base, an n-tap base
ring inside the base, and a p-tap collector grid around every unit. Magic extracts each
unit as the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 (or _W0p68L0p68). The 3.40 um emitter
is the default: its model's emission coefficient is 1.0009; the 0.68 um one's is 1.028,
which alone puts dVbe 2.8 % above (kT/q) ln 8. Pins, in order: E1 EN B C.

## The centroid check

`make check-centroid` extracts each matched cell of tools/centroid_cells.txt (flat, with
Magic) and runs tools/centroid.py on it with the sides the table names. A side is a net
or a net pattern (a pair's drains, a mirror's branch drains with the reference D0 first,
an array group's nets). Each side's centroid is the mean location of its devices; the
limit is one finger or unit pitch + 0.005 um.

| kind | compared | passes when |
|---|---|---|
| MOS (pair, mirror) | each side with the first (the mirror's reference) | every branch within the limit of the reference |
| resistor, capacitor, pnp array | every pair of sides | every pair within the limit, in any order of the sides |

The check cannot run (exit 2, FAIL) when a device of the matched kind is no dummy and in
no side (a mirror branch or an array group left out of the table), when a net is matched
by two sides, and on a garbled or missing extraction; the full list is in the script's
docstring. Exit 0 is PASS, 1 is a comparison past the limit.

The distance between two centroids is Euclidean, x and y together. A MOS array of rows
(sic::mirror -rows) is thus held in y to its finger pitch as well, which is less than
its row pitch (cases mos_y_at_limit: 0.875 um in y alone, PASS; mos_y_past_limit:
0.880 um, FAIL; pitch 0.870 um; both orders of the sides). The three arrays of lib/points.tcl
read 0 um for every branch against D0 (make check-centroid, commit c30cd38):

| cell | sides | finger pitch um | dummies |
|---|---|---|---|
| mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid | D0 ... D6 | 7.370 | 52 |
| mirror_rows_small | D0 D1 D2 | 1.370 | 16 |
| mirror_rows_mid | D0 D1 D2 D3 | 1.370 | 68 |

## The gradient study

`make gradient` (after `make block B=trimdac`; part of `make test`) runs the gradient study
of the trim DAC, tools/gradient.py, in build/gradient/:

| step | what |
|---|---|
| extraction | tools/extract_flat.tcl: trimdac and trimdac_sbs flattened and extracted by Magic |
| gm/Id | `signoff sim signoff/trimdac.toml unit`: gm/Id of the units at every corner |
| model | each unit's position and bit from the extraction; a linear gradient at 0, 45, 90, 135 deg (0.5 to 5 mV per 100 um) and a bowl; DNL and INL over the 64 codes of both layouts |
| rule | where the side-by-side worst \|DNL\| exceeds 0.01 LSB, the common-centroid one is below it; where it does not, the common-centroid one is at most 0.01 LSB; a failure exits 1 |
| second simulation | benches gradient_sbs (1 mV per 100 um) and gradient_cc (5 mV per 100 um) at tt, 0 deg: ngspice on each extracted netlist with the model's shift on every unit's delvto; the DNL change held to the model's within 0.05 of its largest \|DNL\| plus 0.001 LSB at every code |
| page | build/gradient/gradient.md and gradient_dnl.svg; `make gradient-doc` writes them to the doc folder ("trimdac: the gradient study") |

A missing or garbled extraction, a unit with no switch to an output or that reaches no bit
port or two, units of two sizes, counts that are not binary or that differ between the two
layouts, a unit run without its gm/Id, an ngspice error or an alter not read back, a
comparison too small to resolve, or no row compared: the study cannot run (exit 2, FAIL).
The full list is in the script's docstring. The fault gradient_cc_side_by_side of
signoff/trimdac.toml draws the block's unit array side by side; `make gradient` fails on it.

## Placing the primitives in a parent

Each command writes NAME.sym with the attribute

    spice_sym_def="tcleval([read_data_nonewline [abs_sym_path NAME.spice]])"

so that xschem copies NAME.spice, found beside the symbol on XSCHEM_LIBRARY_PATH, into
the netlist of any schematic that places the symbol: the netlist holds every drawn
device, and netgen compares a parent device by device. symbols/ holds the committed
NAME.sym and NAME.spice of every parameter point, held equal to build/lib's by the
sign-off's [[rebuilt]] check. A symbol whose NAME.spice is not found netlists as a line
`?`; tools/netlist.sh, which netlists the benches and the examples, fails on it.

Each symbol draws its cell as the kit's own xschem symbols draw a device (MOS, poly
resistor, MIM capacitor, pnp), and puts each pin on a fixed side (sic::views::symbol):

| kind | left | right | top | bottom |
|---|---|---|---|---|
| sic::pair, nfet | GA GB | DA DB | B | S |
| sic::pair, pfet | GA GB | DA DB | S | B |
| sic::mirror, nfet | G, D0 below it | D1 D2 ... | B | S |
| sic::mirror, pfet | D0, G below it | D1 D2 ... | S | B |
| sic::resarray | G_A of each group | G_B of each group | | SUB, the -dummy_net pin |
| sic::caparray | each group's top plate | BOT | | |
| sic::pnparray | B | | E1 EN | C |
| sic::guardring | as the wrapped cell | as the wrapped cell | NWELL, SH (nfet cells) | SUB, SH (pfet cells) |
| sic::guardring around a cell that sicmatch did not draw | the cell's first half of the pins | the others | NWELL, SH | SUB, SH |

- GA lies above GB and DA above DB; D1, D2, ... run down the right side in order.
- The mirror's D0 is 20 units from G on the same side: the diode connection is a
  20-unit wire (tb_mirror, pair_tail).
- A pair's second gate wire crosses the first device's source lead, and a mirror's
  output drains (all but the last) cross the G wire: a crossing without a dot is no
  connection. Each MOS body is marked B at the device and joins pin B by name.
- Pin ends lie on the 20-unit grid. The file lists the pins in the .subckt order, which
  @pinlist follows.
- Gates (GA GB G) are dir=in, every other pin dir=inout, as the kit's MOS symbols' G
  and D/S. A gate net that nothing drives (labels alone) is an xschem error
  ("undriven node"); tools/netlist.sh then fails. A testbench drives it from a source,
  a parent from an ipin or iopin (tests/cases/netlist/place_inp_undriven.sch).
- A symbol grows with its pin count: a mirror by 60 units in x an output (and 20 in y
  an output from the second on), an array by 40 units in y a group.

A designer's xschemrc adds the folder of the symbols after the kit's:

    source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
    append XSCHEM_LIBRARY_PATH :/path/to/sicmatch/symbols
    set top_is_subckt 1     ;# the top level as a .subckt, for LVS

Three commands build a parent cell in Magic from drawn cells:

| command | gives |
|---|---|
| `sic::pins CELL ?-at {X Y}? ?-orient N\|V\|H\|R180?` | every port label of CELL.mag in [sic::outdir], {LAYER X0 Y0 X1 Y1} in um, in the parent's frame; a pin may have several labels (a row labels each track of a pin, and its body B on the lower tap's metal1 and on both taps' metal2) |
| `sic::bbox CELL ?-at? ?-orient? ?-layers {...}?` | the box of the cell's own shapes |
| `sic::parent -name NAME -place {{CELL X Y ?ORIENT?} ...} -pins {...} -shapes {...} -labels {...} ?-uses {PIN power ...}?` | NAME.mag: the placed cells, the parent's own shapes, its pin labels in the order of -pins |

sic::pins and sic::bbox run in tclsh; sic::parent draws in Magic. ORIENT V is upside
down (y to -y), H left-right, R180 both; X Y is where the cell's own origin lands.

The worked example, examples/pair_tail/ (drawn by `make lib`, its schematic netlisted
by `make examples`, a cell of signoff/sicmatch.toml):

- layout.tcl: the reference pair (`sic::pair ... -name pt_pair`) in a pdiff_nwell ring
  (`sic::guardring -around pt_pair -name pt_ring`), and a pfet 1:2 mirror
  (`sic::mirror ... -ratio {1 2} -name pt_tail`) placed upside down above the ring, so
  that both cells' metal2 tracks face each other; three metal3 wires, each over a gate
  centre of both rows: the pair's S to the mirror's D1 (the tail), the pair's B and the
  mirror's B and S (VDD), the mirror's G and D0 (IB).
- pair_tail.sch: places pt_ring.sym and pt_tail.sym; pins DA DB GA GB IB VDD VSS.
- Sign-off: DRC, LVS (12 devices a side) and extraction clean. The [[fault]]
  pair_tail_fewer_fingers draws the pair with 4 fingers a side under a schematic of 8;
  lvs:pair_tail fails on it (W 16 against 32 um). With the symbols as the library wrote
  them before (no spice_sym_def), the schematic's netlist holds empty subcircuits, and
  the sign-off's lvs refuses it: "the schematic holds no device" (a copy of the
  project with spice_sym_def deleted from symbols/*.sym, `signoff run --only lvs`).

![pair_tail](doc/pictures/pair_tail.png)

### Worked example, by hand: examples/pair_tail

Each step from the project's root, after the set-up above. The same steps serve a parent of
your own: copy the folder, change the calls and the schematic.

1. Draw the cells and the parent in one Magic batch run. examples/pair_tail/layout.tcl
   calls sic::pair, sic::guardring and sic::mirror, reads their pins with sic::pins and
   sic::bbox, and places the ring and the mirror in the parent pair_tail with sic::parent:

       SIC_OUTDIR=build/pair_tail magic -dnull -noconsole \
         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc examples/pair_tail/layout.tcl

   It ends with "pair_tail: drew pt_pair, pt_ring, pt_tail and pair_tail into
   build/pair_tail" and writes each cell's .mag, .sym and .spice there.
2. Netlist the schematic. examples/xschemrc is the xschem set-up that finds the library's
   symbols:

       source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
       append XSCHEM_LIBRARY_PATH :<the project>/symbols
       set top_is_subckt 1

   examples/pair_tail/pair_tail.sch places pt_ring.sym and pt_tail.sym (committed in
   symbols/ with their .spice). To netlist it:

       tools/netlist.sh examples/xschemrc build/examples examples/pair_tail/pair_tail.sch

   which writes build/examples/pair_tail.spice, a .subckt pair_tail holding the device lines
   of both cells' subcircuits (9 lines, 28 fingers with the dummies). To open it: `xschem --rcfile examples/xschemrc
   examples/pair_tail/pair_tail.sch`.
3. LVS of the layout against the schematic: the sign-off's extraction and match of one
   cell of signoff/sicmatch.toml (it reads the cells that `make lib` drew in build/lib):

       make lib examples
       signoff extract signoff/sicmatch.toml pair_tail

   It prints "wrote build/extracted/pair_tail.spice" when the layout matches, and a FAIL
   line naming the first devices that differ when it does not (the fault
   pair_tail_fewer_fingers: "x1/X1/XA2 is pfet_g5v0d10v5 W=32 L=1 in the schematic and
   W=16 L=1 in the layout"), exit 1.

## Warnings of Magic

Every cell that `make lib` draws, extracted with tools/extract.tcl and written to GDS with
tools/gds.tcl (Magic 8.3 revision 629, sky130A); tests/py/test_warnings.py holds each
cell's count to this table, so a new warning fails `make test`. Every warning line that a
library cell gives:

| cells | step | message | lines per cell | state |
|---|---|---|---|---|
| resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit, res_small, res_gain, res_three | extraction | device missing 1 terminal; connecting remainder to node SUB | 2 (the two dummy units) | stands; harmless (below) |
| inp, pair_large, mirror_large, mirror_rows_mid, pt_pair; the wrappers inp_pdiff_nwell_met1, gr_pair_large, pt_ring and the parent pair_tail that place such a row | extraction | device missing 1 terminal; connecting remainder to node B | 2 in a mirror (the outermost dummy finger at each row end), 6 in mirror_rows_mid (2 in each of its 3 rows of units; its dummy rows' fingers lie between a B and an S strip), 1 in a pair (its right end; the left end carries the balancing strip) | stands; harmless (section sic::pair, extraction warning) |
| gr_mirror, gr_pair_large | GDS | CIF error in cell CELL, layer HVI: parent and child disagree on CIF | 0 (2 at def68f5) | drawn away (below) |
| the wrappers, when a wrapped row labels a pin at two tracks | extraction | Label "S" attached to more than one unconnected node | 0 | drawn away: a wrapper labels each inner pin once (below) |

The other cells extract with 0 warnings; every cell writes GDS with 0 feedback entries.

**device missing 1 terminal; connecting remainder to node SUB** (sic::resarray).
- What it is: both heads of a dummy unit are strapped to the ring, on SUB. Magic takes
  the terminals of a device as the distinct nodes its body touches; two heads on one
  node make one terminal, so it reports the second as missing and puts it on SUB too.
- Why it is harmless: the extracted device is the drawn .spice line. res_small's dummy
  extracts as `X0 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 l=2`, its line is
  `XD_0 SUB SUB SUB sky130_fd_pr__res_high_po_0p69 W=0.69 L=2 mult=1`, and l equals the
  active units'. With "rc" (the reference array) the two ends lie on two nodes of the
  SUB network. The sign-off's LVS drops shorted dummies.
- Why it is not drawn away: the message is Magic's word for a resistor with both ends on
  one net, which is what a shorted dummy is. A dummy with one head on SUB leaves the
  other head on a net of its own; it is then no shorted dummy, and tools/centroid.py
  (a resistor dummy: both ends on one net) takes it for a unit of no side and cannot run.

**Label "S" attached to more than one unconnected node** (sic::guardring). A row labels
a pin at each of its tracks. A wrapper that labelled each of those again, on a patch of
its own metal, had two patches of one name that its own paint does not join (the inner
cell does); Magic's extraction of the wrapper warns once per patch (gr_mirror: 9). A
wrapper now labels each inner pin once (the body on its metal1); the other labels stay
in the inner cell, which a parent reads with sic::pins.

**CIF error in cell CELL, layer HVI: parent and child disagree on CIF** (sic::guardring,
ndiff_psub).
- What it was: the inner p-tap ring stood 0.5 um from the wrapped cell's body tap, both
  on the substrate. The kit's HVI rule takes each tap plus 0.185 um as thick-oxide area,
  closes gaps under 0.69 um, and widens an area narrower than 0.84 um to 0.84 um. Alone,
  the ring's side and the cell's tap are 0.78 um wide and are widened; flattened, they
  merge into one wide area that is not. The cell's own HVI reached 0.03 um past the
  flattened HVI along its tap, and the ring's along its lower side.
- What was done: the ndiff_psub default -gap is 1.2 um. By the rule, the two areas merge
  up to a gap of 1.06 um, and from 1.13 um their HVI lies 0.7 um apart (the HVI
  spacing). Measured: -gap 1.05 gives the 2 entries on gr_mirror and on gr_pair_large;
  -gap 1.1, 1.15, 1.2, 1.25 and 1.5 give none. The bounding box of gr_mirror grows from
  679.8 um2 (def68f5) to 765.7 um2, that of gr_pair_large from 928.4 to 1034.4 um2 (the
  sign-off's area_um2 at 3a34849); with the later relabelling and routing changes they
  are 836.4 and 997.9 um2 in the area table (doc/area.md, its run named in its first line).
  pdiff_nwell keeps 0.5 um: its n-well makes one thick-oxide area of the ring and the
  cell. tests/tcl/guardring.test writes every wrapper to GDS in Magic and holds 0
  feedback entries at the default gap, and the disagreement at -gap 1.05.

## Layout of the repository

    lib/        the Tcl package: kit table, options, planner, drawer, view writers, commands
    lib/points.tcl  the parameter points
    symbols/    committed symbols and subcircuits of the drawn cells (NAME.sym, NAME.spice;
                held equal to build/lib by [[rebuilt]])
    benches/    xschem testbenches (tb_*.sch); make netlists them to build/benches/
    examples/   parent cells of placed primitives: layout.tcl and NAME.sch each
    blocks/     the blocks: irs_amp/ (points.tcl: the block's primitive calls; sizes.tcl,
                generated by sizing/size_irs.py; ccii, tia, bias and irs_amp schematics
                and symbols; symbols/: the committed views of the block's primitives)
    sizing/     size_irs.py (fits of the kit at 7 corners, the equations, sizes.tcl and
                the sizing page) and compare_irs.py (its figures against a simulation)
    tools/      the project's own checks (centroid, rings and shield, gradient model, DNL
                post-processing, hand comparisons) and Magic batch scripts (extraction,
                flat extraction, GDS)
    signoff/    sicmatch.toml, the locked *.limits.toml, pending
    tests/      tcl/ (tcltest), py/ (pytest), cases/ (written here), faults/ (planted patches)
    doc/        review table (review.md), design review cases (design_review.rst), block
                pages, bench results, hand comparisons, the area table (area.md,
                generated), the gradient study (gradient.md, gradient_dnl.svg, generated
                by make gradient-doc) and pictures/ (generated PNGs of every cell, make
                pictures)
    LICENSE     Apache License 2.0
