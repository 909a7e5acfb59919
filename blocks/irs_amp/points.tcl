# The block's own parameter points: every primitive that the irs_amp schematics place
# (blocks/irs_amp/*.sch), drawn by the library's calls with the sizes of sizes.tcl.
# `make block B=irs_amp` sources this file in Magic (tools/make_block.tcl) with
# [sic::outdir] set to build/irs_amp; in tclsh it writes the .sym and .spice views only.
# Every size comes from irs::size(NAME) in sizes.tcl, read by irs::size_of; a missing
# entry is a Tcl error naming it, and stops the run.

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval irs {}

# irs::size_of NAME: irs::size(NAME), or a Tcl error naming the missing entry.
proc irs::size_of {name} {
    if {![info exists ::irs::size($name)]} {
        error "irs_amp points: no entry irs::size($name) in blocks/irs_amp/sizes.tcl"
    }
    return $::irs::size($name)
}

# ccii: the input pairs, NMOS (gates Y, X) and level-shifted PMOS (gates yl, xl).
sic::pair -dev nfet_g5v0d10v5 -w [irs::size_of npair_w] -l [irs::size_of npair_l] \
    -nf [irs::size_of npair_nf] -pattern ABBA -dummies 2 -name irs_npair
sic::pair -dev pfet_g5v0d10v5 -w [irs::size_of ppair_w] -l [irs::size_of ppair_l] \
    -nf [irs::size_of ppair_nf] -pattern ABBA -dummies 2 -name irs_ppair

# ccii: the local mirrors P (reference iref; tp, a1, a2, x, z, nref, vcn, vcg) and
# N (reference nref; tn, yl, xl, f, vcp), and the folded cascode's bottom pair.
sic::mirror -dev pfet_g5v0d10v5 -w [irs::size_of pmir_w] -l [irs::size_of pmir_l] \
    -nf [irs::size_of pmir_nf] -ratio [irs::size_of pmir_ratio] -pattern centroid -name irs_pmir
sic::mirror -dev nfet_g5v0d10v5 -w [irs::size_of nmir_w] -l [irs::size_of nmir_l] \
    -nf [irs::size_of nmir_nf] -ratio [irs::size_of nmir_ratio] -pattern centroid -name irs_nmir
sic::mirror -dev nfet_g5v0d10v5 -w [irs::size_of nbot_w] -l [irs::size_of nbot_l] \
    -nf [irs::size_of nbot_nf] -ratio {1 1} -pattern centroid -name irs_nbot

# tia: the NMOS input pair, its PMOS mirror load, the NMOS sinks (reference, tail, output).
sic::pair -dev nfet_g5v0d10v5 -w [irs::size_of tpair_w] -l [irs::size_of tpair_l] \
    -nf [irs::size_of tpair_nf] -pattern ABBA -dummies 2 -name irs_tpair
sic::mirror -dev pfet_g5v0d10v5 -w [irs::size_of tload_w] -l [irs::size_of tload_l] \
    -nf [irs::size_of tload_nf] -ratio {1 1} -pattern centroid -name irs_tload
sic::mirror -dev nfet_g5v0d10v5 -w [irs::size_of tmir_w] -l [irs::size_of tmir_l] \
    -nf [irs::size_of tmir_nf] -ratio [irs::size_of tmir_ratio] -pattern centroid -name irs_tmir

# bias: the beta multiplier's PMOS mirror (nb2 reference; nb1, nb3, ir3, ir4) and the
# NMOS mirror of nb3 (ir1, ir2): one reference and equal outputs.
sic::mirror -dev pfet_g5v0d10v5 -w [irs::size_of bpmir_w] -l [irs::size_of bpmir_l] \
    -nf [irs::size_of bpmir_nf] -ratio {1 1 1 1 1} -pattern centroid -name irs_bpmir
sic::mirror -dev nfet_g5v0d10v5 -w [irs::size_of bnmir_w] -l [irs::size_of bnmir_l] \
    -nf [irs::size_of bnmir_nf] -ratio {1 1 1} -pattern centroid -name irs_bnmir

# top: the gain network (R1 between X1 and X2, R2A from outp to Z1, R2B from outn to Z2)
# and the VOCM divider (VA from vdd to vocm, VB from vocm to vss), each one array.
sic::resarray -dev res_high_po_1p41 -l [irs::size_of ru_l] \
    -groups [list R1 [irs::size_of r1_units] R2A [irs::size_of r2_units] \
                 R2B [irs::size_of r2_units] D 2] \
    -connect {R1 parallel} -pattern interdigit -name irs_gain
sic::resarray -dev res_high_po_0p35 -l [irs::size_of vocm_l] \
    -groups [list VA [irs::size_of vocm_units] VB [irs::size_of vocm_units] D 2] \
    -pattern interdigit -name irs_vocm
