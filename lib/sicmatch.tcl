# sicmatch: matched layout primitives for SKY130.
#   package require sicmatch
#   sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp
# Each command plans a cell (pure Tcl, no Magic), draws it in Magic, and writes
# NAME.mag, NAME.sym and NAME.spice into [sic::outdir], the same pins in the same order.
# Outside Magic (tclsh) a command writes NAME.sym and NAME.spice and no .mag
# (sic::emit). sic::help lists the commands; `sic::CMD -help` prints CMD's options.

namespace eval sic {
    variable version 0.2
    variable libdir [file dirname [file normalize [info script]]]
    variable outdir .
    namespace export pair mirror guardring resarray caparray pnparray outdir pins bbox parent help
}

foreach f {kit options plan magfile draw views place pair guardring resarray caparray pnparray} {
    source [file join $sic::libdir $f.tcl]
}

package provide sicmatch $sic::version
