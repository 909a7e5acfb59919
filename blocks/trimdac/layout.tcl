# trimdac layout: the 6-bit current-steering trim DAC of blocks/trimdac/trimdac.sch drawn
# from library calls, placed and routed in Magic Tcl. Two cells, one placement code:
#   trimdac      the schematic's unit array trimdac_units (points.tcl: -pattern centroid -rows 8)
#   trimdac_sbs  the same block with trimdac_units_sbs (-pattern sidebyside: one row in
#                branch order; the library draws sidebyside in one row)
# Pins, in order: iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss.
#
# Topology (trimdac.sch): the array's D0 is the reference (G = D0 = ibias), D1..D6 are the
# bit drains db0..db5, S = B = vss. Bit k:
#   dac_sw    the PMOS switches MSPk, MSNk: S on dbk, DA on iout_p, DB on iout_n, GA on bnk,
#             GB on bpk, B (n-well) on vdd; one sic::pair, each device 2 fingers of W 1 um
#             (W 2 um), the schematic's drain and source exchanged (symmetric devices)
#   dac_invp, dac_invn   inverter 1, bk -> bnk (MIP1_k, MIN1_k): both drains on bnk, G on bk
#   dac_invp, dac_invn   inverter 2, bnk -> bpk (MIP2_k, MIN2_k): both drains on bpk, G on bnk
# dac_invp is a two-branch sic::mirror of pfet W 1 um, one finger each (W 2 um in all, S = B
# = vdd); dac_invn the same of nfet W 0.5 um (W 1 um in all, S = B = vss).
#
# Placement: the array at the origin; right of it a channel of metal3 wires (vss, ibias,
# one per bit drain); then a column of six bands, bit 0 lowest, each band in a row:
# dac_sw, dac_invp (inverter 1), dac_invp (inverter 2), dac_invn (1), dac_invn (2), a gap of
# at least 3 um after each cell. Every cell's metal2 tracks run its whole width; each track
# extends past the cell's right end to a metal3 wire of its net in the gap (via2). Nets in
# more than one gap (bk, bnk, bpk) join on metal2 rails above their band. vdd and vss wires
# run through all bands and join on two rails above the top band; iout_p and iout_n run
# through all bands in the gap after dac_sw. The switch's source track extends left to
# its bit's drain wire in the channel. A band whose switch source track lies on a track of
# its bit's drain links them by one straight metal2 line: 6 of 6 bands in trimdac, 1 of 6
# in trimdac_sbs (the run prints the count per cell).
#
# Run by `make block B=trimdac` (tools/make_block.tcl sources it after the block's
# points.tcl, with [sic::outdir] set to build/trimdac), or alone, from the project's root:
#   SIC_OUTDIR=build/trimdac magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/trimdac/layout.tcl
# A primitive that points.tcl drew before (its .mag in [sic::outdir]) is placed as drawn;
# one that is missing is drawn here with the call below (trimdac_units: points.tcl's call).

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
        trimdac_units {sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -nf 2 -ratio {1 1 2 4 8 16 32}
                   -pattern centroid -rows 8 -name trimdac_units}
        trimdac_units_sbs {sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -nf 2 -ratio {1 1 2 4 8 16 32}
                   -pattern sidebyside -name trimdac_units_sbs}
        dac_sw   {sic::pair -dev pfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0
                  -name dac_sw}
        dac_invn {sic::mirror -dev nfet_g5v0d10v5 -w 0.5 -l 0.5 -nf 1 -ratio {1 1} -dummies 0
                  -pattern sidebyside -name dac_invn}
        dac_invp {sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 0.5 -nf 1 -ratio {1 1} -dummies 0
                  -pattern sidebyside -name dac_invp}
    }
    variable pins {iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss}

    # metal3 wire half width, via2 half size (as examples/pair_tail/layout.tcl)
    variable hw 0.20
    variable hv 0.14
    # metal3 wire pitch in the channel
    variable pitch3 0.80
    # band pitch (um); the least distance between two bands' origins is set by the cells'
    # height and the rails above a band (trimdac::block)
    variable band_pitch 18.0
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
    variable pins; variable pitch3; variable band_pitch
    set o [dict create -array trimdac_units -name trimdac]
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

    # the cells of a band, left to right, and the net of each pin (the switch's S: dbk)
    set roles {sw ip1 ip2 in1 in2}
    set cellof {sw dac_sw ip1 dac_invp ip2 dac_invp in1 dac_invn in2 dac_invn}
    set netof {
        sw  {DA iout_p DB iout_n GA bn GB bp B vdd}
        ip1 {D0 bn D1 bn G b S vdd B vdd}
        ip2 {D0 bp D1 bp G bn S vdd B vdd}
        in1 {D0 bn D1 bn G b S vss B vss}
        in2 {D0 bp D1 bp G bn S vss B vss}
    }
    # the order of the wires in the gap right of each cell
    set gapnets {
        sw  {vdd iout_p iout_n bn bp}
        ip1 {vdd b bn}
        ip2 {vdd bn bp}
        in1 {vss b bn}
        in2 {vss bn bp}
    }
    # the cells' extent about their origins
    set hmin 0; set hmax 0
    foreach c {dac_sw dac_invp dac_invn} {
        lassign [sic::bbox $c] x0 y0 x1 y1
        set bb($c) [list $x0 $y0 $x1 $y1]
        set hmin [expr {min($hmin, $y0)}]; set hmax [expr {max($hmax, $y1)}]
        set cp($c) [sic::pins $c]
    }
    # x of each cell's origin and of each gap wire: the switch 1.0 um past the last
    # channel wire, the first gap wire 1.0 um past a cell, the next cell 1.0 um past the
    # last gap wire and at least 3.0 um past the cell before (the n-wells)
    set x [sic::kit::snap [expr {$xd(5) + 1.0 - [lindex $bb(dac_sw) 0]}]]
    foreach r $roles {
        set c [dict get $cellof $r]
        set cx($r) $x
        set right [expr {$x + [lindex $bb($c) 2]}]
        set j 0
        foreach n [dict get $gapnets $r] {
            set wx($r,$n) [sic::kit::snap [expr {$right + 1.0 + $j * $pitch3}]]
            incr j
        }
        set last [expr {$right + 1.0 + ($j - 1) * $pitch3}]
        set next [expr {max($last + 1.0, $right + 3.0)}]
        set nc [dict get $cellof [lindex $roles [expr {min([lsearch $roles $r] + 1, 4)}]]]
        set x [sic::kit::snap [expr {$next - [lindex $bb($nc) 0]}]]
    }
    # the rails of bk, bnk, bpk above a band: at hmax + 1.0, + 1.8, + 2.6 um
    set rail {b 1.0 bn 1.8 bp 2.6}
    set band_min [expr {$hmax - $hmin + 1.0 + 2 * $pitch3 + 1.0}]
    set pitch [expr {max($band_pitch, $band_min)}]

    # band origins: nominal at the band pitch about the array's centre. Where a track of
    # the bit's drain lies within half a band pitch of the nominal place of the switch's
    # lower source track, and at least band_min above the band below, the band moves so
    # that the source track lies on it (the nearest such track): the drain's link is
    # then one straight metal2 line. Otherwise the band stays nominal and a channel wire
    # joins them.
    set sw $cp(dac_sw)
    set sws [lindex [centres $sw S] 0]
    set bands {}
    set aligned 0
    for {set k 0} {$k < 6} {incr k} {
        set nominal [expr {$yc + ($k - 2.5) * $pitch}]
        # the drain's tracks clear of the source links of the bands below (which cross
        # this drain's link in the channel): 0.44 um apart in y at least
        set free {}
        foreach t [centres $ap D[expr {$k + 1}]] {
            set ok 1
            foreach b $bands { if {abs($t - ($b + $sws)) < 0.44} { set ok 0 } }
            if {$ok} { lappend free $t }
        }
        if {![llength $free]} { error "trimdac: every track of D[expr {$k + 1}] meets a source link of a band below" }
        set cands {}
        foreach t $free {
            if {![llength $bands] || $t - $sws - [lindex $bands end] >= $band_min} { lappend cands $t }
        }
        set y [sic::kit::snap $nominal]
        set dtrack [nearest $free [expr {$nominal + $sws}]]
        if {[llength $cands]} {
            set t [nearest $cands [expr {$nominal + $sws}]]
            if {abs($t - ($nominal + $sws)) <= $pitch / 2.0} {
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

    # the vss rail, then the vdd rail, above the top band's rails
    set top [expr {[lindex $bands end] + $hmax + 1.0 + 3 * $pitch3 + 0.6}]
    set topdd [expr {$top + $pitch3}]
    # ys of the wires that run through all bands, per gap: global(ROLE,NET)
    foreach r $roles {
        foreach n [dict get $gapnets $r] {
            if {$n in {vdd vss iout_p iout_n}} { set global($r,$n) {} }
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set y [lindex $bands $k]
        set sx0 [lindex $bb(dac_sw) 0]
        foreach r $roles {
            set c [dict get $cellof $r]
            lappend place [list $c $cx($r) $y N]
        }
        # the drain: array track to the channel wire, switch source track back to it
        set ysw [expr {$y + $sws}]
        lappend lines [list db$k [expr {$ax1 - 0.5}] $xd($k) $dtr($k)] \
            [list db$k $xd($k) [expr {$cx(sw) + $sx0 + 0.5}] $ysw]
        lappend shapes {*}[vwire $xd($k) [list $dtr($k) $ysw]]
        # every other track: past its cell's right end to its net's wire in the gap
        array unset local
        foreach r $roles {
            set c [dict get $cellof $r]
            set xr [expr {$cx($r) + [lindex $bb($c) 2]}]
            foreach {pin n} [dict get $netof $r] {
                foreach t [centres $cp($c) $pin] {
                    set yt [expr {$y + $t}]
                    lappend lines [list $n$k [expr {$xr - 0.5}] $wx($r,$n) $yt]
                    if {[info exists global($r,$n)]} {
                        lappend global($r,$n) $yt
                    } else {
                        lappend local($r,$n) $yt
                    }
                }
            }
        }
        # bk, bnk, bpk: each gap's wire up to the net's rail; the rail joins the gaps
        foreach {n dy} $rail {
            set ry [expr {$y + $hmax + $dy}]
            set xs {}
            foreach r $roles {
                if {[info exists local($r,$n)]} {
                    lappend shapes {*}[vwire $wx($r,$n) [concat $local($r,$n) $ry]]
                    lappend xs $wx($r,$n)
                }
            }
            set xs [lsort -real $xs]
            lappend lines [list $n$k [lindex $xs 0] [lindex $xs end] $ry]
        }
        # the bit's input pin bk: on its wire right of inverter 1's pfet, at the G track
        set yb [lindex [lsort -real $local(ip1,b)] 0]
        set xb $wx(ip1,b)
        lappend labels [list metal3 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}] b$k]
    }
    # the wires through all bands; vss and vdd up to their rails
    set vssx [list $xvss]; set vddx {}
    foreach key [array names global] {
        lassign [split $key ,] r n
        set ys $global($key)
        if {$n eq "vss"} { lappend ys $top; lappend vssx $wx($r,$n) }
        if {$n eq "vdd"} { lappend ys $topdd; lappend vddx $wx($r,$n) }
        lappend shapes {*}[vwire $wx($r,$n) $ys]
    }
    lappend shapes {*}[vwire $xvss [list $s_y $b_y $top]]
    set vssx [lsort -real $vssx]; set vddx [lsort -real $vddx]
    lappend lines [list vss [lindex $vssx 0] [lindex $vssx end] $top] \
        [list vdd [lindex $vddx 0] [lindex $vddx end] $topdd]

    check_lines $lines
    foreach l $lines {
        lassign $l net a b y
        lappend shapes [hline $a $b $y]
    }

    # pin labels on the metal3 wires
    set ipy [lindex [lsort -real $global(sw,iout_p)] 0]
    set iny [lindex [lsort -real $global(sw,iout_n)] 0]
    foreach {pin x y} [list iout_p $wx(sw,iout_p) $ipy iout_n $wx(sw,iout_n) $iny \
            ibias $xib [lindex [lsort -real $ibias_ys] 0] vdd [lindex $vddx 0] $topdd \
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
    trimdac::block -array trimdac_units -name trimdac
    trimdac::block -array trimdac_units_sbs -name trimdac_sbs
}

if {[info exists trimdac_alone] && ![info exists ::trimdac_procs_only]} {
    puts "trimdac: drew trimdac and trimdac_sbs into [sic::outdir]"
    dict for {cell r} $trimdac::report {
        puts "trimdac: $cell: [dict get $r aligned] of 6 bands on a drain track"
    }
    quit -noprompt
}
