# sicmatch

sicmatch is a Magic Tcl library of matched layout primitives for SKY130. Each command
draws one .mag cell and writes an xschem symbol and a SPICE subcircuit with the same pins
in the same order. The library is proved by one block laid out whole and signed off after
extraction: the inherent-resistance current-sense amplifier (irs_amp) with its 6-bit trim
DAC (trimdac). The plan is in the project's architecture page; what is open is in
signoff/pending.

## Tools this project needs

| tool | for |
|---|---|
| Magic 8.3 with the sky130A kit ($PDK_ROOT/sky130A) | drawing, DRC, extraction |
| netgen | LVS (run by signoff) |
| xschem | testbench netlists |
| ngspice | benches (run by signoff) |
| tclsh 8.6, python3 with pytest | unit tests, own checks |
| `signoff` | the project's sign-off: `signoff run signoff/sicmatch.toml` |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that all that failed is on signoff/pending.

## Set-up on a fresh machine

    make lib     # draws every parameter point of lib/points.tcl into build/lib/
    make test    # the test command: tcltest, pytest, lib, benches, centroid check,
                 # ring and shield check, signoff run signoff/sicmatch.toml, the hand
                 # comparisons (check-hand), then prints signoff/pending

CI runs `.ci/run`, which installs requirements.txt and calls `make test`.
The bench figures of every primitive at the three corners are in docs/results.md.

## The library

    lappend auto_path /path/to/sicmatch/lib
    package require sicmatch
    sic::outdir build/lib
    sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp

`package require sicmatch` works in tclsh 8.6 (planner and view writers) and in Magic 8.3
(everything). The parameter points are drawn in one Magic run by `make lib` (18 cells,
0.7 s). A bad call (an unknown option, a device the kit lacks, a count the pattern
cannot place, a size below the kit's minimum) is a Tcl error naming the option and the
value, and writes no file.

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
taps. Pin labels: B on the lower tap's metal1; S, DA, GA at the left end of their lower
tracks; DB, GB at the left end of their upper tracks. Over the gates and diffusion lie
only poly and local interconnect, so a shield fits on metal1 or above.

GA and GB, and DA and DB, have the same layers, lengths and neighbours, up to the x
positions of their fingers and strips (tcltest plan-route-*). What the routing cannot
move is the strip count of the pattern. With nf = 2n fingers a side, ABBA ends its row
on drain strips of A shared with the dummies: DA has n + 1 drain strips against DB's n
(inp: 5 against 4), each with its junction, two gate overlaps and its wiring. CC2
(A A B B B B A A: two fingers of one device share each drain strip; the row ends on
source strips) gives each drain n strips, with the same centroid. DC currents are equal
either way.

Capacitance of the matched nets of inp: bench pair_cap (AC at 1 MHz on the extracted
cell, devices and wiring; the bias of tb_pair), configuration signoff/sicmatch.toml,
corner tt; after: commit 66b665e; before: the library of commit def68f5 with the bench
of commit 66b665e:

| inp | C(GA) fF | C(GB) fF | gates | C(DA) fF | C(DB) fF | drains |
|---|---|---|---|---|---|---|
| before (gate B's pick-up row farther out; tracks S DA DB GA GB) | 85.635 | 87.094 | 1.68 % | 25.471 | 21.721 | 17.26 % |
| after (mirror images) | 85.179 | 85.064 | 0.14 % | 25.679 | 21.670 | 18.50 % |

The row pair_cap_sym (max 2 %) takes the larger of the two; at 18.50 % it stands on
signoff/pending: inp keeps the brief's ABBA, and its drains differ by one strip. DA's
fifth strip adds 4.01 fF at tt: 0.72 fF of junction area and outer sidewall, 2.42 fF at
its two gate edges (overlap and gate-edge junction), 0.88 fF of wiring. The same call
with -pattern CC2 reads 0.14 % and 0.07 % ("sicmatch: bench results of the primitives",
section "Matched-net capacitance").

Extraction warning, -dummies 2 and more (inp, pair_large, mirror_large): each dummy
finger but the innermost at a row end has the body on both of its diffusion strips, on
its gate and on its well. The two strips are one node, so Magic extracts them as one
terminal and prints "device missing 1 terminal; connecting remainder to node B" (once
per such finger); it writes the device with drain and source on B (as=0 ps=0 on one
side). That is the device as drawn and as the schematic lists it: every terminal on B.
It carries no current, and its junctions and gate lie between B and B, so no other net
sees it; LVS drops it as a shorted dummy. The innermost dummy has a drain or the source
on its inner strip, and no warning.

The parameter points (lib/points.tcl), all cells of signoff/sicmatch.toml:

| cell | call |
|---|---|
| inp | `sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp` |
| pair_small | `sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pair_small` |
| pair_large | `sic::pair -dev nfet_g5v0d10v5 -w 2 -l 1 -nf 16 -pattern ABBA -dummies 2 -name pair_large` |
| mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid` |
| mirror_small | `sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small` |
| mirror_large | `sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 4 -ratio {1 2 4 8} -pattern centroid -dummies 2 -name mirror_large` |
| inp_pdiff_nwell_met1 | `sic::guardring -around inp -kind pdiff_nwell -shield met1` |
| gr_mirror | `sic::guardring -around mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid -kind ndiff_psub -shield none -name gr_mirror` |
| gr_pair_large | `sic::guardring -around pair_large -kind ndiff_psub -shield met2 -name gr_pair_large` |
| resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit | `sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit` |
| res_small | `sic::resarray -dev res_high_po_0p69 -l 2 -groups {A 2 B 2 D 2} -pattern centroid -name res_small` |
| res_gain | `sic::resarray -dev res_high_po_1p41 -l 4 -groups {R1 9 R2 18 D 2} -connect {R1 3s} -pattern interdigit -name res_gain` |
| caparray_cap_mim_m3_1_10x10_C_4_D_2_r1 | `sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}` |
| cap_small | `sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -name cap_small` |
| cap_large | `sic::caparray -dev cap_mim_m3_1 -unit 5x5 -groups {A 4 B 4 C 8 D 20} -name cap_large` |
| pnparray_pnp_05v5_1in8 | `sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8` |
| pnp_1in24 | `sic::pnparray -dev pnp_05v5 -n 24 -pattern 1-in-24 -name pnp_1in24` |
| pnp_dummy | `sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 1 -name pnp_dummy` |

### sic::mirror

    sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid

| option | default | meaning |
|---|---|---|
| -dev | required | pfet_g5v0d10v5 or nfet_g5v0d10v5 |
| -w, -l | 1, the kit's minimum | finger width and length, um |
| -ratio | {1 1} | units of each branch, the reference first; positive integers |
| -nf | 2 | fingers of one unit |
| -pattern | centroid | centroid (mirror-symmetric row), interdigit (units spread in proportion), sidebyside (each branch's units together, in branch order) |
| -dummies | 1 | dummy fingers at each row end |
| -name | from the parameters | e.g. mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid |

Pins, in order: D0 D1 ... (one drain per branch, D0 the reference), G, S, B. The row is
drawn as for sic::pair. A centroid row needs an even finger count per branch (ratio x nf):
its left half spreads half of each branch's fingers in proportion, and its right half is
the mirror image, diffusion breaks included.

Routing (sic::mirror_sides): branches of equal unit count are paired in branch order; each
pair has one drain below the row and the other above it, at the same track place. When
the mirror has a pair, every other drain has its strips contacted and a track on both
sides, so that the two drains of a pair meet the same neighbours; with no pair, the drains
alternate below and above. S and G have a track on both sides, G a pick-up row on each.
Tracks from the row outward: S, the paired drains, the other drains, G.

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

### sic::guardring

    sic::guardring -around inp -kind pdiff_nwell -shield met1

| option | default | meaning |
|---|---|---|
| -around | required | a cell drawn before into the same [sic::outdir] |
| -kind | pdiff_nwell | pdiff_nwell (pfet cells) or ndiff_psub (nfet cells) |
| -shield | none | met1, met2, met3 or none |
| -body | B | the wrapped cell's body pin, on metal1 |
| -gap | 0.5 | um from the wrapped cell's outline to the inner ring |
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

| option | default | meaning |
|---|---|---|
| -dev | required | res_high_po_0p35, 0p69, 1p41, 2p85 or 5p73 |
| -units | the sum of -groups | unit count; -groups must add up to it |
| -groups | required | group names and unit counts; D is the dummies, half at each row end |
| -l | one square (w + 0.16, at least 0.51) | extracted unit length, um (the drawn body is 0.16 um shorter) |
| -pattern | interdigit | interdigit (units spread in proportion) or centroid (mirror-symmetric; even counts) |
| -connect | every group series | {G series\|parallel\|Ns ...}; Ns: strings of N in series, the strings in parallel |
| -dummy_net | SUB | the net of both heads of every dummy (only SUB is drawn so far) |
| -name | from every drawing parameter | cell name |

Units stand side by side, 0.48 um apart, each a body between two contact heads. Each link
of a group is a metal2 track above or below the row, reached from the heads by metal1;
tracks are shared where their spans do not meet; inner links keep their names (G_nK) as
labels. A p-tap ring closes the cell (pin SUB). Pins, in order: G_A G_B of each group,
then SUB.

### sic::caparray

    sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}

| option | default | meaning |
|---|---|---|
| -dev | required | cap_mim_m3_1 |
| -unit | required | WxL in um, each side 3.2 to 30 |
| -groups | required | group names and unit counts; D is the dummies (even count) |
| -rows | 1 up to 8 units, else the divisor nearest the square root | rows of the grid |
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

| option | default | meaning |
|---|---|---|
| -dev | required | pnp_05v5 |
| -n, -pattern | 8, 1-in-8 | 1-in-N: an s x s grid, s odd, s*s = N + 1 (8, 24, 48) |
| -emitter | 3p40 | 3p40 (3.40 um emitter) or 0p68 (0.68 um) |
| -dummies | 0 | rings of dummy units (emitter on the base) around the grid |
| -name | from the parameters | cell name |

Each unit is drawn by the library: a square p+ emitter in its own n-base, an n-tap base
ring inside the base, and a p-tap collector grid around every unit. Magic extracts each
unit as the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 (or _W0p68L0p68). The 3.40 um emitter
is the default: its model's emission coefficient is 1.0009; the 0.68 um one's is 1.028,
which alone puts dVbe 2.8 % above (kT/q) ln 8. Pins, in order: E1 EN B C.

## Layout of the repository

    lib/        the Tcl package: kit table, options, planner, drawer, view writers, commands
    lib/points.tcl  the parameter points
    symbols/    committed symbols of the drawn cells (held equal to build/lib by [[rebuilt]])
    benches/    xschem testbenches (tb_*.sch); make netlists them to build/benches/
    tools/      the project's own checks (centroid, rings and shield, hand comparisons) and
                Magic batch scripts (extraction, GDS)
    signoff/    sicmatch.toml, the locked *.limits.toml, pending
    tests/      tcl/ (tcltest), py/ (pytest), cases/ (written here), faults/ (planted patches)
    docs/       review table, block descriptions, results
