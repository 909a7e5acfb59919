# Tests of the placement commands (lib/place.tcl): sic::pins and sic::bbox read a drawn
# cell in tclsh (the cases of tests/cases/place/), in each orientation; sic::parent
# refuses bad calls with no file written, and in Magic draws a parent whose use line
# carries the placement.
#
# tests/cases/place/two.mag (magscale 1 2, units of 0.005 um): ports P (1, metal2 at
# 0,2 0.3,2.3 um), Q (2, metal2 at -0.5,3 -0.2,3.3 um), B (3, two labels: metal1 at
# 0,0 0.3,0.3 um and metal2 at 4.7,1 5,1.3 um); shapes from -0.5,0 to 5,3.3 um. It is a
# reader case: its two B labels are not joined by any shape. noports.mag: one metal1
# rectangle, no port.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::placetest {
    namespace import ::tcltest::*

    variable cases [file normalize [file join $sictest::here .. cases place]]
    variable saved [sic::outdir]
    sic::outdir $cases

    # --- sic::pins (tclsh) ---

    test place-pins-1 {pins in port order; a pin with two labels gives both, in file order} -body {
        sic::pins two
    } -result {P {{metal2 0.000 2.000 0.300 2.300}} Q {{metal2 -0.500 3.000 -0.200 3.300}} B {{metal1 0.000 0.000 0.300 0.300} {metal2 4.700 1.000 5.000 1.300}}}

    test place-pins-2 {-at moves every pin} -body {
        dict get [sic::pins two -at {10 20}] P
    } -result {{metal2 10.000 22.000 10.300 22.300}}

    test place-pins-3 {-orient V: y to -y, then -at} -body {
        dict get [sic::pins two -at {10 20} -orient V] P
    } -result {{metal2 10.000 17.700 10.300 18.000}}

    test place-pins-4 {-orient H: x to -x} -body {
        dict get [sic::pins two -orient H] P
    } -result {{metal2 -0.300 2.000 0.000 2.300}}

    test place-pins-5 {-orient R180: x to -x and y to -y} -body {
        dict get [sic::pins two -orient R180] P
    } -result {{metal2 -0.300 -2.300 0.000 -2.000}}

    test place-pins-6 {a cell not drawn in the outdir: error naming the cell} -body {
        sic::pins no_such_cell
    } -returnCodes error -result "sic::pins: cell no_such_cell is not drawn in $cases (no no_such_cell.mag)"

    test place-pins-7 {a cell with no port: error} -body {
        sic::pins noports
    } -returnCodes error -result {sic::pins: cell noports has no ports}

    test place-pins-8 {an unknown orientation: error naming -orient} -body {
        sictest::names [catch {sic::pins two -orient R90} msg; set msg] -orient R90
    } -result 1

    test place-pins-9 {-at off the grid, or not two numbers: error naming -at} -body {
        lmap at {{0.001 0} {1} {a b} {1 2 3}} {
            catch {sic::pins two -at $at} msg
            string match "sic::pins: option -at *" $msg
        }
    } -result {1 1 1 1}

    test place-pins-10 {a garbled cell file: error naming the file} -setup {
        set d [sictest::tmpdir place]
        set f [open [file join $d junk.mag] w]; puts $f "not a layout"; close $f
        sic::outdir $d
    } -body {
        catch {sic::pins junk} msg
        string match "*junk.mag is not a Magic cell*" $msg
    } -cleanup {
        sic::outdir $cases
    } -result 1

    # --- sic::bbox (tclsh) ---

    test place-bbox-1 {the box of every shape; of -layers only} -body {
        list [sic::bbox two] [sic::bbox two -layers metal1] [sic::bbox two -at {1 1} -orient V -layers metal1]
    } -result {{-0.500 0.000 5.000 3.300} {0.000 0.000 1.000 0.300} {1.000 0.700 2.000 1.000}}

    test place-bbox-2 {-layers with no shape: error} -body {
        catch {sic::bbox two -layers poly} msg
        string match "sic::bbox: cell two: no shapes on poly" $msg
    } -result 1

    # --- sic::parent, bad calls (tclsh: no file written) ---

    proc refused {args} {
        set before [sictest::listing [sic::outdir]]
        set code [catch {sic::parent {*}$args} msg]
        list $code $msg [expr {[sictest::listing [sic::outdir]] eq $before}]
    }

    test place-parent-1 {a pin with no label} -body {
        refused -name p1 -place {{two 0 0}} -pins {A B} -labels {{metal2 0 0 1 1 A}}
    } -result {1 {sic::parent: option -pins: pin B has no label} 1}

    test place-parent-2 {a label that names no pin} -body {
        refused -name p1 -place {{two 0 0}} -pins {A} -labels {{metal2 0 0 1 1 A} {metal2 0 0 1 1 Z}}
    } -result {1 {sic::parent: option -labels: Z is not in -pins (A)} 1}

    test place-parent-3 {a placed cell not drawn} -body {
        refused -name p1 -place {{ghost 0 0}} -pins {A} -labels {{metal2 0 0 1 1 A}}
    } -result [list 1 "sic::parent: cell ghost is not drawn in $cases (no ghost.mag)" 1]

    test place-parent-4 {a garbled -place entry} -body {
        lmap p {{{two 0}} {{two 0 0 R90}} {{two x 0}}} {
            lrange [refused -name p1 -place $p -pins {A} -labels {{metal2 0 0 1 1 A}}] 0 0
        }
    } -result {1 1 1}

    test place-parent-5 {-name required; a cell cannot place itself} -body {
        list [lindex [refused -place {{two 0 0}} -pins {A} -labels {{metal2 0 0 1 1 A}}] 1] \
             [lindex [refused -name two -place {{two 0 0}} -pins {A} -labels {{metal2 0 0 1 1 A}}] 1]
    } -result {{sic::parent: option -name is required (given: none)} {sic::parent: option -place: two cannot place itself}}

    test place-parent-6 {a well-formed call in tclsh: refused, sic::parent draws in Magic only} -body {
        refused -name p1 -place {{two 0 0 V}} -pins {A} -labels {{metal2 0 0 1 1 A}}
    } -result {1 {sic::parent: draws in Magic only (tclsh writes no .mag)} 1}

    sic::outdir $saved

    # --- sic::parent in Magic ---

    test place-parent-magic-1 {a parent of a cell placed upside down: use line, transform, ports} -setup {
        set d [sictest::tmpdir place]
    } -body {
        set res [sictest::magic $d {
            sic::outdir .
            sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name leaf
            set p [sic::pins leaf -at {10 20} -orient V]
            lassign [lindex [dict get $p DA] 0] layer x0 y0 x1 y1
            sic::parent -name top -place {{leaf 10 20 V}} -pins {OUT} \
                -shapes [list [list $layer $x0 $y0 $x1 $y1]] \
                -labels [list [list $layer $x0 $y0 $x1 $y1 OUT]]
            sictest_out done 1
        }]
        set text [sictest::read [file join $d top.mag]]
        list [regexp -line {^use leaf +leaf_0$} $text] \
             [regexp -line {^transform 1 0 1000 0 -1 2000$} $text] \
             [lmap p [sictest::mag_port_labels $text] {lindex $p 0}]
    } -result {1 1 OUT}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::placetest
