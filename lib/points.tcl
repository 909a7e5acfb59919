# The parameter points of each primitive: the README's call, a small point and a large
# one. `make lib` sources this file in Magic with [sic::outdir] set to build/lib.
# Each point is a cell of signoff/sicmatch.toml.

# sic::pair: the reference (README), a small nfet point with diffusion breaks, a large one.
sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp
sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pair_small
sic::pair -dev nfet_g5v0d10v5 -w 2 -l 1 -nf 16 -pattern ABBA -dummies 2 -name pair_large

# sic::mirror: the reference (README; its name built from the parameters), a small pfet
# point interdigitated, a large binary-weighted point.
sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid
sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small
sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 4 -ratio {1 2 4 8} -pattern centroid -dummies 2 -name mirror_large

# sic::mirror -rows: the trim DAC's 6-bit array (architecture, section 4; the unit of design
# review DR-9, W 5 L 7 x 2 fingers = 70 um2; its name built from the parameters), a small
# nfet array of two rows, a pfet array of three rows (D0 the centre unit) in two dummy rows.
sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8
sic::mirror -dev nfet_g5v0d10v5 -w 1 -l 1 -ratio {1 1 2} -pattern centroid -rows 2 -name mirror_rows_small
sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 1 -ratio {1 2 4 8} -pattern centroid -rows 3 -dummies 2 -name mirror_rows_mid

# sic::guardring: around the reference pair (README) with a metal1 shield, around the
# reference mirror without a shield, around the large pair with a metal2 shield.
sic::guardring -around inp -kind pdiff_nwell -shield met1
sic::guardring -around mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid -kind ndiff_psub -shield none -name gr_mirror
sic::guardring -around pair_large -kind ndiff_psub -shield met2 -name gr_pair_large

# sic::resarray: the reference (README; 0p35 units, interdigitated), a small centroid
# point, the gain-network point (1p41 units; R1 nine units as three strings of three),
# three groups of equal count interdigitated (a mirrored row).
sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit
sic::resarray -dev res_high_po_0p69 -l 2 -groups {A 2 B 2 D 2} -pattern centroid -name res_small
sic::resarray -dev res_high_po_1p41 -l 4 -groups {R1 9 R2 18 D 2} -connect {R1 3s} -pattern interdigit -name res_gain
sic::resarray -dev res_high_po_0p69 -l 2 -groups {A 4 B 4 C 4 D 2} -pattern interdigit -name res_three

# sic::caparray: the reference (README), a small one-row point, a large 6 x 6 grid of
# three groups.
sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}
sic::caparray -dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -name cap_small
sic::caparray -dev cap_mim_m3_1 -unit 5x5 -groups {A 4 B 4 C 8 D 20} -name cap_large

# sic::pnparray: the reference (README), 1-in-24 in a 5 x 5 grid, 1-in-8 with a ring of
# dummy units.
sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8
sic::pnparray -dev pnp_05v5 -n 24 -pattern 1-in-24 -name pnp_1in24
sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 1 -name pnp_dummy
