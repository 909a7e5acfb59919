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
| -pattern | ABBA | ABBA, ABAB or AABB, letters per finger |
| -dummies | 1 | dummy fingers at each row end |
| -name | from the parameters | cell name |

Pins, in order: DA DB GA GB S B (drain A, drain B, gate A, gate B, common source, body).

What it draws: one row of fingers, gates vertical. Two neighbouring fingers share a
diffusion strip when it is the common source or the drain of their one device; elsewhere
the diffusion breaks (ABAB breaks after each AB; ABBA and AABB are one diffusion).
Dummy fingers close both row ends; their gates and outer strips are on the body. A body
tap (n-tap in the n-well for pfet, p-tap for nfet) runs under the row, with the body pin
on its metal1. Under the row, each gate net has a pick-up row (gate A nearest, then gate
B, then the dummies) with a local-interconnect bus out to a metal1 riser beside the row.
Above the row, each strip's local interconnect meets metal1 in a contact band; every net
has a metal2 track above that, with its pin label at the left end. Over the gates and
diffusion lie only poly and local interconnect, so a shield fits on metal1 or above.
The dummies share the row's end strips: in ABBA those are drains of A, so DA carries
the junctions of two more strip halves than DB (an AC asymmetry; DC currents are equal).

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
drawn as for sic::pair, with one gate net picked up under the row. A centroid row needs an
even finger count per branch (ratio x nf): its left half spreads half of each branch's
fingers in proportion, and its right half is the mirror image, diffusion breaks included.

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
