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

# The unit array: one sic::mirror of 64 units in a point-symmetric array of
# trimdac::size(unit_rows) rows (8 x 8), D0 the reference unit (diode-connected on ibias in
# trimdac.sch), D1 to D6 the bits b0 to b5 (1, 2, 4, 8, 16, 32 units), one gate net G,
# source and body on vss; dummy fingers at each row end and a dummy row at the bottom and
# at the top.
sic::mirror -dev nfet_g5v0d10v5 -w [trimdac::size_of unit_w] -l [trimdac::size_of unit_l] \
    -nf [trimdac::size_of unit_nf] -ratio [trimdac::size_of unit_ratio] -pattern centroid \
    -rows [trimdac::size_of unit_rows] -name trimdac_units
