# trimdac layout: the 6-bit current-steering trim DAC drawn from library calls, placed and
# routed in Magic Tcl. Two cells, one placement code:
#   trimdac      the unit array dac_array (-pattern centroid -rows 8)
#   trimdac_sbs  the same block with dac_array_sbs (-pattern sidebyside: one row in branch
#                order; the library draws sidebyside in one row, -rows >= 2 takes centroid only)
# Pins, in order: iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss.
#
# Topology: the array's D0 is the reference (G = D0 = ibias), D1..D6 carry bits 0..5,
# S = B = vss. Bit k: a switch pair dac_sw (S on D(k+1), DA on iout_p, DB on iout_n, GA on
# bk, GB on bnk, B on vss) and an inverter bnk = not bk: dac_invn (nfet) and dac_invp (pfet),
# each a two-branch sic::mirror with both drains on bnk, G on bk (S = B = vss, S = B = vdd).
#
# Placement: the array at the origin; right of it a channel of metal3 wires (vss, ibias,
# one per bit drain); then a column of six bands, bit 0 lowest, each band one switch, one
# dac_invn and one dac_invp in a row. A cell's metal2 tracks run its whole width, so a
# link is a metal2 extension of a track past the cell's end to a metal3 wire in a gap
# (via2), or a metal3 wire over the cells with a via2 on a track. A band whose switch
# source track lies on a track of its bit's drain links them by one straight metal2 line:
# 6 of 6 bands in trimdac, 2 of 6 in trimdac_sbs (the run prints the count per cell).
#
# Run by `make block B=trimdac` (tools/make_block.tcl sources it after the block's
# points.tcl, with [sic::outdir] set to build/trimdac), or alone, from the project's root:
#   SIC_OUTDIR=build/trimdac magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/trimdac/layout.tcl
# A primitive that points.tcl drew before (its .mag in [sic::outdir]) is placed as drawn;
# one that is missing is drawn here with the call below.

if {[catch {package present sicmatch}]} {
    lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
    package require sicmatch
    sic::outdir [expr {[info exists ::env(SIC_OUTDIR)] ? $::env(SIC_OUTDIR) : "build/trimdac"}]
    set trimdac_alone 1
}
package require sicmatch

namespace eval trimdac {
    # the primitives the block places, and the call that draws each
    variable calls {
        dac_array {sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -nf 2 -ratio {1 1 2 4 8 16 32}
                   -pattern centroid -rows 8 -name dac_array}
        dac_array_sbs {sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -nf 2 -ratio {1 1 2 4 8 16 32}
                   -pattern sidebyside -name dac_array_sbs}
        dac_sw   {sic::pair -dev nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -pattern ABBA -dummies 1
                  -name dac_sw}
        dac_invn {sic::mirror -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -ratio {1 1}
                  -pattern centroid -name dac_invn}
        dac_invp {sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -ratio {1 1}
                  -pattern centroid -name dac_invp}
    }
    variable pins {iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss}

    # metal3 wire half width, via2 half size (as examples/pair_tail/layout.tcl)
    variable hw 0.20
    variable hv 0.14
    # metal3 wire pitch in the channel
    variable pitch3 0.80
    # band pitch (um) and the least distance between two bands' origins
    variable band_pitch 18.0
    variable band_min 12.0
    # per drawn cell: aligned (bands whose drain link is one straight line), bands (origins)
    variable report {}
}

# trimdac::draw_missing: each primitive of the block that [sic::outdir] lacks, drawn.
proc trimdac::draw_missing {} {
    variable calls
    dict for {cell call} $calls {
        if {![file isfile [file join [sic::outdir] $cell.mag]]} { uplevel #0 [string map {"\n" " "} $call] }
    }
}

# trimdac::centres PINS PIN ?LAYER?: the centre y of every label of PIN on LAYER, sorted.
proc trimdac::centres {pins pin {layer metal2}} {
    set ys {}
    foreach r [dict get $pins $pin] {
        lassign $r l x0 y0 x1 y1
        if {$l eq $layer} { lappend ys [sic::kit::snap [expr {($y0 + $y1) / 2.0}]] }
    }
    if {![llength $ys]} { error "trimdac: pin $pin has no $layer label" }
    return [lsort -real $ys]
}

# trimdac::nearest YS Y: the value of YS nearest Y.
proc trimdac::nearest {ys y} {
    set best [lindex $ys 0]
    foreach v $ys { if {abs($v - $y) < abs($best - $y)} { set best $v } }
    return $best
}

# trimdac::hline X0 X1 Y ?END?: a metal2 extension 0.30 um wide (a track's width) at y Y,
# END um (default 0.2) past X0 and X1: a via2 at either end has 0.085 um of metal2 beyond
# its cut along the line (via2.5 of the kit's KLayout deck: metal2 on two adjacent edges).
proc trimdac::hline {x0 x1 y {end 0.2}} {
    set a [expr {min($x0, $x1) - $end}]; set b [expr {max($x0, $x1) + $end}]
    return [list metal2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]]
}

# trimdac::vwire X YS: a metal3 wire at x X from the lowest to the highest of YS, a via2
# at each y (a single y gives a pad 0.40 x 0.80 um around one via2).
proc trimdac::vwire {x ys} {
    variable hw; variable hv
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0] - $hw}]; set y1 [expr {[lindex $ys end] + $hw}]
    if {$y1 - $y0 < 0.8} { set y1 [expr {$y0 + 0.8}] }
    set out [list [list metal3 [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1]]
    foreach y $ys {
        lappend out [list via2 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]]
    }
    return $out
}

# trimdac::check_lines LINES: LINES is {{NET X0 X1 Y} ...}, the parent's metal2 extensions;
# an error when two of different nets, each drawn 0.2 um past its ends, come within
# 0.14 um in x and lie less than 0.44 um apart in y (0.30 um wide lines, metal2 spacing
# 0.14 um).
proc trimdac::check_lines {lines} {
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $lines $i] na a0 a1 ya
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $lines $j] nb b0 b1 yb
            if {$na eq $nb} continue
            if {max($a0, $b0) < min($a1, $b1) + 0.54 && abs($ya - $yb) < 0.44} {
                error "trimdac: metal2 links of $na (y $ya) and $nb (y $yb) collide"
            }
        }
    }
}

# trimdac::block -array CELL -name NAME: draws NAME.mag, the block around the array CELL.
proc trimdac::block {args} {
    variable pins; variable pitch3; variable band_pitch; variable band_min
    set o [dict create -array dac_array -name trimdac]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "trimdac::block: unknown option $k (options: -array, -name)" }
        dict set o $k $v
    }
    set array [dict get $o -array]; set name [dict get $o -name]

    # the array at the origin; its tracks end at its right edge ax1
    lassign [sic::bbox $array] ax0 ay0 ax1 ay1
    set ap [sic::pins $array]
    set yc [expr {($ay0 + $ay1) / 2.0}]

    # the channel: vss, ibias, then the drains D1..D6, one metal3 wire each
    set xvss [sic::kit::snap [expr {$ax1 + 1.0}]]
    set xib [sic::kit::snap [expr {$xvss + $pitch3}]]
    for {set k 0} {$k < 6} {incr k} {
        set xd($k) [sic::kit::snap [expr {$xib + (1 + $k) * $pitch3}]]
    }
    # the switch column: its left edge (the cells' left edge is 0.93 um left of the
    # origin) 1.0 um past the last channel wire
    lassign [sic::bbox dac_sw] sx0 sy0 sx1 sy1
    set xs [sic::kit::snap [expr {$xd(5) + 1.0 - $sx0}]]
    # gaps: switch | bk, bnk | dac_invn | bk, bnk | (3 um, the n-well) | dac_invp
    set x1 [sic::kit::snap [expr {$xs + $sx1 + 1.0}]]
    set x2 [sic::kit::snap [expr {$x1 + $pitch3}]]
    set xn [sic::kit::snap [expr {$x2 + 1.0 - $sx0}]]
    lassign [sic::bbox dac_invn] nx0 ny0 nx1 ny1
    set x3 [sic::kit::snap [expr {$xn + $nx1 + 1.0}]]
    set x4 [sic::kit::snap [expr {$x3 + $pitch3}]]
    lassign [sic::bbox dac_invp] px0 py0 px1 py1
    set xp [sic::kit::snap [expr {$x4 + 3.0 - $px0}]]

    # band origins: nominal at band_pitch about the array's centre. Where a track of the
    # bit's drain lies within half a band pitch of the nominal place of the switch's lower
    # source track, and at least band_min above the band below, the band moves so that
    # the source track lies on it (the nearest such track): the drain's link is then one
    # straight metal2 line. Otherwise the band stays nominal and a channel wire joins them.
    set sw [sic::pins dac_sw]
    set sws [lindex [centres $sw S] 0]
    set bands {}
    set aligned 0
    for {set k 0} {$k < 6} {incr k} {
        set nominal [expr {$yc + ($k - 2.5) * $band_pitch}]
        set cands {}
        foreach t [centres $ap D[expr {$k + 1}]] {
            if {![llength $bands] || $t - $sws - [lindex $bands end] >= $band_min} { lappend cands $t }
        }
        set y [sic::kit::snap $nominal]
        set dtrack [nearest [centres $ap D[expr {$k + 1}]] [expr {$nominal + $sws}]]
        if {[llength $cands]} {
            set t [nearest $cands [expr {$nominal + $sws}]]
            if {abs($t - ($nominal + $sws)) <= $band_pitch / 2.0} {
                set y [sic::kit::snap [expr {$t - $sws}]]
                set dtrack $t
                incr aligned
            }
        }
        if {[llength $bands] && $y - [lindex $bands end] < $band_min} {
            error "trimdac: bands [expr {$k - 1}] and $k lie [expr {$y - [lindex $bands end]}] um apart (least $band_min)"
        }
        lappend bands $y
        set dtr($k) $dtrack
    }
    variable report
    dict set report $name aligned $aligned
    dict set report $name bands $bands

    set shapes {}; set labels {}; set lines {}
    set place [list [list $array 0 0 N]]

    # vss: an S track and the lower body tap's metal2 of the array, to the vss wire
    set s_y [nearest [centres $ap S] $yc]
    set b_y [nearest [centres $ap B] $yc]
    lappend lines [list vss [expr {$ax1 - 0.5}] $xvss $s_y] [list vss [expr {$ax1 - 0.5}] $xvss $b_y]
    # ibias: the G track and the D0 track nearest the centre, to the ibias wire
    set g_y [nearest [centres $ap G] $yc]
    set d0_y [nearest [centres $ap D0] $yc]
    lappend lines [list ibias [expr {$ax1 - 0.5}] $xib $g_y] [list ibias [expr {$ax1 - 0.5}] $xib $d0_y]
    set ibias_ys [list $g_y $d0_y]
    lappend shapes {*}[vwire $xib $ibias_ys]

    set top [expr {[lindex $bands end] + $sy1 + 1.5}]
    set vss_sw {}; set vss_n {}; set vdd_p {}; set ip {}; set in {}
    set np [sic::pins dac_invn]; set pp [sic::pins dac_invp]
    for {set k 0} {$k < 6} {incr k} {
        set y [lindex $bands $k]
        lappend place [list dac_sw $xs $y N] [list dac_invn $xn $y N] [list dac_invp $xp $y N]
        set D D[expr {$k + 1}]
        # the drain: array track to the channel wire, switch source track back to it
        set ysw [expr {$y + $sws}]
        lappend lines [list $D [expr {$ax1 - 0.5}] $xd($k) $dtr($k)] \
            [list $D $xd($k) [expr {$xs + $sx0 + 0.5}] $ysw]
        lappend shapes {*}[vwire $xd($k) [list $dtr($k) $ysw]]
        # iout_p, iout_n: wires over the switches, a via2 on DA and on DB
        lappend ip [expr {$y + [lindex [centres $sw DA] 0]}]
        lappend in [expr {$y + [lindex [centres $sw DB] 0]}]
        # vss over the switches (both body taps) and over dac_invn (S and both taps)
        foreach t [centres $sw B] { lappend vss_sw [expr {$y + $t}] }
        foreach t [concat [centres $np S] [centres $np B]] { lappend vss_n [expr {$y + $t}] }
        foreach t [concat [centres $pp S] [centres $pp B]] { lappend vdd_p [expr {$y + $t}] }
        # bk: switch GA -> x1 <- dac_invn G (lower) -> x3 <- dac_invp G (lower)
        set yga [expr {$y + [lindex [centres $sw GA] 0]}]
        set yng [expr {$y + [lindex [centres $np G] 0]}]
        set ypg [expr {$y + [lindex [centres $pp G] 0]}]
        lappend lines [list b$k [expr {$xs + $sx1 - 0.5}] $x1 $yga] \
            [list b$k $x1 [expr {$xn + $nx0 + 0.5}] $yng] \
            [list b$k [expr {$xn + $nx1 - 0.5}] $x3 $yng] \
            [list b$k $x3 [expr {$xp + $px0 + 0.5}] $ypg]
        lappend shapes {*}[vwire $x1 [list $yga $yng]] {*}[vwire $x3 [list $yng $ypg]]
        lappend labels [concat [hline [expr {$x1 - 0.2}] [expr {$x1 + 0.2}] $yga 0] b$k]
        # bnk: switch GB -> x2 <- dac_invn D0, D1; dac_invn D0 -> x4 <- dac_invp D0, D1
        set ygb [expr {$y + [lindex [centres $sw GB] 0]}]
        set ynd [list [expr {$y + [lindex [centres $np D0] 0]}] [expr {$y + [lindex [centres $np D1] 0]}]]
        set ypd [list [expr {$y + [lindex [centres $pp D0] 0]}] [expr {$y + [lindex [centres $pp D1] 0]}]]
        lappend lines [list bn$k [expr {$xs + $sx1 - 0.5}] $x2 $ygb]
        foreach yd $ynd { lappend lines [list bn$k $x2 [expr {$xn + $nx0 + 0.5}] $yd] }
        lappend lines [list bn$k [expr {$xn + $nx1 - 0.5}] $x4 [lindex $ynd 0]]
        foreach yd $ypd { lappend lines [list bn$k $x4 [expr {$xp + $px0 + 0.5}] $yd] }
        lappend shapes {*}[vwire $x2 [concat $ygb $ynd]] {*}[vwire $x4 [concat [lindex $ynd 0] $ypd]]
    }
    # wires over the cell columns at x where the tracks carry no via1
    set xip [expr {$xs + 0.30}]; set xin [expr {$xs + 1.50}]; set xsw [expr {$xs + 3.0}]
    set xnv [expr {$xn + 3.0}]; set xpv [expr {$xp + 3.0}]
    lappend shapes {*}[vwire $xip $ip] {*}[vwire $xin $in]
    # vss: the channel wire, the switches' wire and dac_invn's wire, joined by a metal2
    # rail above the top band
    lappend shapes {*}[vwire $xvss [list $s_y $b_y $top]] {*}[vwire $xsw [concat $vss_sw $top]] \
        {*}[vwire $xnv [concat $vss_n $top]] {*}[vwire $xpv $vdd_p]
    lappend lines [list vss [expr {$xvss - 0.2}] [expr {$xnv + 0.2}] $top]

    check_lines $lines
    foreach l $lines {
        lassign $l net a b y
        lappend shapes [hline $a $b $y]
    }

    # pin labels on the metal3 wires (bk on its metal2 line at x1)
    foreach {pin x y} [list iout_p $xip [lindex $ip 0] iout_n $xin [lindex $in 0] \
            ibias $xib [lindex [lsort -real $ibias_ys] 0] vdd $xpv [lindex [lsort -real $vdd_p] 0] \
            vss $xvss $top] {
        lappend labels [list metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $pin]
    }
    # labels in the order of the pins
    set ordered {}
    foreach p $pins {
        foreach l $labels { if {[lindex $l 5] eq $p} { lappend ordered $l } }
    }
    sic::parent -name $name -place $place -pins $pins -shapes $shapes -labels $ordered \
        -uses {vdd power vss ground}
    return $name
}

# trimdac_procs_only set before sourcing: the procs alone (tests/py/test_trimdac_layout.py)
if {![info exists ::trimdac_procs_only]} {
    trimdac::draw_missing
    trimdac::block -array dac_array -name trimdac
    trimdac::block -array dac_array_sbs -name trimdac_sbs
}

if {[info exists trimdac_alone] && ![info exists ::trimdac_procs_only]} {
    puts "trimdac: drew trimdac and trimdac_sbs into [sic::outdir]"
    dict for {cell r} $trimdac::report {
        puts "trimdac: $cell: [dict get $r aligned] of 6 bands on a drain track"
    }
    quit -noprompt
}
