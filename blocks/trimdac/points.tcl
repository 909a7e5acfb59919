# The block's own parameter points: the unit array that trimdac.sch places, drawn by the
# library's call with the sizes of sizes.tcl. `make block B=trimdac` sources this file in
# Magic (tools/make_block.tcl) with [sic::outdir] set to build/trimdac; in tclsh it writes
# the .sym and .spice views only. Every size comes from trimdac::size(NAME) in sizes.tcl,
# read by trimdac::size_of; a missing entry is a Tcl error naming it, and stops the run.

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval trimdac {}

# trimdac::size_of NAME: trimdac::size(NAME), or a Tcl error naming the missing entry.
proc trimdac::size_of {name} {
    if {![info exists ::trimdac::size($name)]} {
        error "trimdac points: no entry trimdac::size($name) in blocks/trimdac/sizes.tcl"
    }
    return $::trimdac::size($name)
}

# The unit array: one sic::mirror of 64 units, D0 the reference unit (diode-connected on
# ibias in trimdac.sch), D1 to D6 the bits b0 to b5 (1, 2, 4, 8, 16, 32 units), one gate
# net G, source and body on vss; a dummy unit at each row end.
# Drawn here as one row. The two-dimensional array takes `-rows 8` (8 x 8 units) after
# `-pattern centroid`, once sic::mirror has -rows (branch i12-rows); its pins are the same
# (D0 ... D6 G S B), so trimdac.sch does not change.
sic::mirror -dev nfet_g5v0d10v5 -w [trimdac::size_of unit_w] -l [trimdac::size_of unit_l] \
    -nf [trimdac::size_of unit_nf] -ratio [trimdac::size_of unit_ratio] -pattern centroid \
    -name trimdac_units
