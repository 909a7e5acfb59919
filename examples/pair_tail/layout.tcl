# pair_tail: a parent cell of placed primitives, drawn from library calls.
# The reference pair (sic::pair, pfet, 8 fingers of 4 x 1 um a side, ABBA) in a
# pdiff_nwell guard ring, its common source fed by the 2-unit output of a pfet 1:2
# mirror (sic::mirror, centroid) placed upside down above the ring, so that the pair's
# upper tracks and the mirror's upper tracks face each other and every link is a
# straight metal3 wire.
# Pins: DA DB GA GB (the pair), IB (the mirror's diode-connected reference: a current
# drawn out of IB sets the tail at twice that), VDD (the mirror's source and both
# n-wells), VSS (the ring's p-tap).
#
# Run by `make lib` (tools/make_lib.tcl sources it after lib/points.tcl, with
# [sic::outdir] set), or alone, from the project's root:
#   SIC_OUTDIR=build/pair_tail magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc examples/pair_tail/layout.tcl
# (SIC_OUTDIR defaults to build/pair_tail). Writes pt_pair, pt_ring, pt_tail (each .mag,
# .sym, .spice) and pair_tail.mag. The schematic is examples/pair_tail/pair_tail.sch,
# which places the symbols of pt_ring and pt_tail.

if {[catch {package present sicmatch}]} {
    # alone: the library beside this example, the cells into SIC_OUTDIR
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
    package require sicmatch
    sic::outdir [expr {[info exists ::env(SIC_OUTDIR)] ? $::env(SIC_OUTDIR) : "build/pair_tail"}]
    set pair_tail_alone 1
}
package require sicmatch

sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name pt_pair
sic::guardring -around pt_pair -kind pdiff_nwell -shield none -name pt_ring
sic::mirror -dev pfet_g5v0d10v5 -w 4 -l 1 -ratio {1 2} -pattern centroid -name pt_tail

namespace eval pair_tail {
    # Both rows have the finger pitch L + 0.37 = 1.37 um. The mirror moves right by
    # five pitches, so the gate centres of both rows line up: a wire over a gate
    # centre passes between the strips' vias of both cells.
    variable pitch 1.37
    variable dx [expr {5 * $pitch}]
    # The mirror, upside down, sits with its lowest track 1 um above the ring.
    variable ring [sic::bbox pt_ring]
    variable tail [sic::bbox pt_tail]
    variable dy [sic::kit::snap [expr {[lindex $ring 3] + 1.0 + [lindex $tail 3]}]]

    # the ring labels each of the pair's pins once; the pair, placed unmoved in the
    # ring, gives every track
    variable p [sic::pins pt_pair]
    variable r [sic::pins pt_ring]
    variable t [sic::pins pt_tail -at [list $dx $dy] -orient V]

    # the centre line (y) of the pin's metal2 label nearest to y NEAR: a row labels a
    # pin at each of its tracks (a net on both sides of the row has two) and the body
    # on each tap's metal2
    proc track {pins pin near} {
        set best {}
        foreach r [dict get $pins $pin] {
            lassign $r layer x0 y0 x1 y1
            if {$layer ne "metal2"} continue
            set y [expr {($y0 + $y1) / 2.0}]
            if {$best eq "" || abs($y - $near) < abs($best - $near)} { set best $y }
        }
        if {$best eq ""} { error "pair_tail: pin $pin has no metal2 label" }
        return $best
    }

    # a metal3 wire at x from the lowest to the highest of ys, a via2 at each y
    proc wire {x ys} {
        set h 0.14; set w 0.20
        set ys [lsort -real $ys]
        set out [list [list metal3 [expr {$x - $w}] [expr {[lindex $ys 0] - $w}] \
            [expr {$x + $w}] [expr {[lindex $ys end] + $w}]]]
        foreach y $ys {
            lappend out [list via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        }
        return $out
    }

    # Wires over the gate centres k = 7, 8, 9 of the pair's row. The pair's side that
    # faces the mirror is the upper one (y up to the ring's top), the mirror's is its
    # lower one after the flip; D0 is only on the mirror's far side, where G joins it.
    variable xs [lmap k {7 8 9} {expr {0.87 + $k * $pitch}}]
    variable mid [lindex $ring 3]
    variable far [expr {$dy + 100.0}]
    variable shapes [concat \
        [wire [lindex $xs 0] [list [track $p S $mid] [track $t D1 $mid]]] \
        [wire [lindex $xs 1] [list [track $p B $mid] [track $t B $mid] [track $t S $mid]]] \
        [wire [lindex $xs 2] [list [track $t G $far] [track $t D0 $far]]]]

    # pin labels: the pair's on its own metal2, VDD and IB on their wires, VSS on
    # the ring's p-tap metal1
    variable labels {}
    foreach {pin net} {DA DA DB DB GA GA GB GB VSS SUB} {
        lassign [lindex [dict get $r $net] 0] layer x0 y0 x1 y1
        lappend shapes [list $layer $x0 $y0 $x1 $y1]
        lappend labels [list $layer $x0 $y0 $x1 $y1 $pin]
    }
    foreach {pin k net near} [list VDD 1 S $mid IB 2 D0 $far] {
        set x [lindex $xs $k]; set y [track $t $net $near]
        lappend labels [list metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $pin]
    }

    sic::parent -name pair_tail -place [list {pt_ring 0 0 N} [list pt_tail $dx $dy V]] \
        -pins {DA DB GA GB IB VDD VSS} -shapes $shapes -labels $labels \
        -uses {VDD power VSS ground}
}

if {[info exists pair_tail_alone]} {
    puts "pair_tail: drew pt_pair, pt_ring, pt_tail and pair_tail into [sic::outdir]"
    quit -noprompt
}
