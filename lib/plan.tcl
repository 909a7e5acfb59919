# sicmatch planner: pure Tcl, no Magic. From a finger sequence it decides which
# diffusion strip carries which net, where the diffusion breaks, where dummies sit,
# which metal track each net takes, and every rectangle the drawer paints.
#
# A row is a list of fingers (gates) left to right. Each finger sits between two
# diffusion strips, one its source and one its drain. Two neighbouring fingers share a
# strip when it is the common source, or when it is the drain of the one device that
# both fingers belong to; elsewhere the diffusion breaks. Letters name devices; the
# letter D is a dummy finger.

namespace eval sic::plan {}

# sic::plan::R LAYER X0 Y0 X1 Y1: adds one rectangle, snapped to the grid, to the
# caller's list `shapes`.
proc sic::plan::R {layer x0 y0 x1 y1} {
    upvar 1 shapes shapes
    lappend shapes [list $layer [sic::kit::snap $x0] [sic::kit::snap $y0] \
        [sic::kit::snap $x1] [sic::kit::snap $y1]]
}

# sic::plan::sequence PATTERN COUNTS -> list of letters, one per finger.
# PATTERN is a string of device letters (ABBA); it is repeated until every device has
# the number of fingers COUNTS gives (a dict letter -> fingers). A count that the
# pattern cannot place whole is an error naming -pattern.
proc sic::plan::sequence {pattern counts} {
    set letters [split $pattern ""]
    if {[llength $letters] == 0} {
        error "-pattern $pattern: empty pattern"
    }
    set per [dict create]
    foreach c $letters {
        if {![dict exists $counts $c]} {
            error "-pattern $pattern: letter $c names no device (devices: [join [dict keys $counts] {, }])"
        }
        dict incr per $c
    }
    set reps {}
    dict for {dev n} $counts {
        if {![dict exists $per $dev]} {
            error "-pattern $pattern: device $dev does not appear in the pattern"
        }
        set k [dict get $per $dev]
        if {$n % $k} {
            error "-pattern $pattern: cannot place $n fingers of $dev in whole repeats of $pattern ($k per repeat)"
        }
        lappend reps [expr {$n / $k}]
    }
    if {[llength [lsort -unique $reps]] != 1} {
        error "-pattern $pattern: the counts [dict values $counts] need unequal repeats of the pattern"
    }
    set seq {}
    for {set i 0} {$i < [lindex $reps 0]} {incr i} {
        lappend seq {*}$letters
    }
    return $seq
}

# sic::plan::letters N -> the device letters of N branches: A, B, C, E, F, ...
# (D is the dummy finger).
proc sic::plan::letters {n} {
    set all {A B C E F G H I J K L M N O P Q R T U V W X Y Z}
    if {$n > [llength $all]} { error "more than [llength $all] branches" }
    return [lrange $all 0 [expr {$n - 1}]]
}

# sic::plan::interleave COUNTS -> letters spread in proportion to COUNTS (a dict
# letter -> count): at each place the letter furthest behind its share goes next;
# ties go to the letter listed first.
proc sic::plan::interleave {counts} {
    set total 0
    dict for {k n} $counts { incr total $n }
    set placed [dict map {k n} $counts {set n 0}]
    set seq {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""; set lag -1e9
        dict for {k n} $counts {
            if {[dict get $placed $k] >= $n} continue
            set d [expr {double($n) * $i / $total - [dict get $placed $k]}]
            if {$d > $lag + 1e-12} { set best $k; set lag $d }
        }
        lappend seq $best
        dict incr placed $best
    }
    return $seq
}

# sic::plan::mirrored COUNTS -> letters in a mirrored row (COUNTS: a dict letter ->
# count): the left half spreads half of each count (rounded down) in proportion
# (sic::plan::interleave), the right half is its mirror image, and each letter of an
# odd count puts its last unit in a middle block between them. The middle block
# holds the largest counts outermost, the first on the left, the second on the
# right, and so on inwards (ties in COUNTS order): a unit off the centre moves its
# letter's centroid by its offset over its count.
proc sic::plan::mirrored {counts} {
    set half [dict filter [dict map {k n} $counts {expr {$n / 2}}] value {[1-9]*}]
    set left [expr {[dict size $half] ? [interleave $half] : {}}]
    set odd [dict filter $counts script {k n} {expr {$n % 2}}]
    set ml {}; set mr {}
    set j 0
    foreach {k n} [lsort -stride 2 -index 1 -integer -decreasing $odd] {
        if {$j % 2} { set mr [linsert $mr 0 $k] } else { lappend ml $k }
        incr j
    }
    return [concat $left $ml $mr [lreverse $left]]
}

# sic::plan::spread SEQ ?XS? -> {S A B}: S the largest distance between the
# centroids of two letters of SEQ; A and B those two letters, A the one further left
# (of equal distances, the pair found first in SEQ's letter order). A letter's
# centroid is the mean of its places: its indices in SEQ, or the positions XS gives
# (one number per letter of SEQ, for example a drawn finger's x in um). The dummy
# letter D takes no part. Fewer than two letters: {0.0 {} {}}.
proc sic::plan::spread {seq {xs {}}} {
    if {[llength $xs] == 0} {
        set xs [lsearch -all $seq *]
    } elseif {[llength $xs] != [llength $seq]} {
        error "sic::plan::spread: [llength $seq] letters, [llength $xs] positions"
    }
    set sum [dict create]; set n [dict create]
    foreach u $seq x $xs {
        if {$u eq "D"} continue
        dict set sum $u [expr {([dict exists $sum $u] ? [dict get $sum $u] : 0.0) + $x}]
        dict incr n $u
    }
    set c [dict map {k s} $sum {expr {$s / [dict get $n $k]}}]
    set out [list 0.0 {} {}]
    set ks [dict keys $c]
    for {set i 0} {$i < [llength $ks]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $ks]} {incr j} {
            set a [lindex $ks $i]; set b [lindex $ks $j]
            set d [expr {[dict get $c $b] - [dict get $c $a]}]
            if {abs($d) > [lindex $out 0] + 1e-9} {
                set out [expr {$d >= 0 ? [list $d $a $b] : [list [expr {-$d}] $b $a]}]
            }
        }
    }
    return $out
}

# sic::plan::branches PATTERN COUNTS NF -> the finger letters of a multi-branch row.
# COUNTS is a dict letter -> units, each unit NF fingers side by side.
#   sidebyside: each branch's units together, in branch order.
#   interdigit: units spread in proportion to their counts (sic::plan::interleave),
#               or mirrored (sic::plan::mirrored) when that puts the centroids of
#               the two branches furthest apart closer together. A row whose two
#               furthest branches still lie more than one finger pitch apart (NF
#               times their distance in units) is an error naming -pattern, the two
#               branches and their distance, with the error code
#               {SIC SPREAD A B PITCHES}.
#   centroid:   a mirror-symmetric row (every branch's centroid on the row's centre):
#               half of each branch's fingers spread in proportion over the left
#               half, and the right half its mirror image. A branch of an odd
#               finger count is an error with the error code {SIC ODD K FINGERS UNITS}.
proc sic::plan::branches {pattern counts nf} {
    switch -- $pattern {
        sidebyside {
            set seq {}
            dict for {k n} $counts { lappend seq {*}[lrepeat [expr {$n * $nf}] $k] }
            return $seq
        }
        interdigit {
            set units [interleave $counts]
            set sp [spread $units]
            set alt [mirrored $counts]
            set sa [spread $alt]
            if {[lindex $sa 0] < [lindex $sp 0] - 1e-9} {
                set units $alt
                set sp $sa
            }
            lassign $sp s a b
            set pitches [expr {$s * $nf}]
            if {$pitches > 1 + 1e-9} {
                set p [format %.3g $pitches]
                return -code error -errorcode [list SIC SPREAD $a $b $p] \
                    "-pattern interdigit: branches $a and $b lie $p finger pitches apart, centroid to centroid (at most 1); use -pattern centroid"
            }
            set seq {}
            foreach k $units { lappend seq {*}[lrepeat $nf $k] }
            return $seq
        }
        centroid {
            set half [dict create]
            dict for {k n} $counts {
                set f [expr {$n * $nf}]
                if {$f % 2} {
                    return -code error -errorcode [list SIC ODD $k $f $n] \
                        "-pattern centroid: branch $k has $f fingers ($n units of $nf); a mirror-symmetric row needs an even count"
                }
                dict set half $k [expr {$f / 2}]
            }
            # ties of the spread go to the largest branch
            set order [lsort -stride 2 -index 1 -integer -decreasing $half]
            set left [interleave $order]
            return [concat $left [lreverse $left]]
        }
        default { error "-pattern $pattern: unknown pattern" }
    }
}

# sic::plan::palindrome SEQ: true for an even-length sequence equal to its reverse.
proc sic::plan::palindrome {seq} {
    return [expr {[llength $seq] % 2 == 0 && $seq eq [lreverse $seq]}]
}

# sic::plan::strips SEQ -> list of runs; a run is {strips fingers}: strips a list of
# kinds S (common source) or D (drain of the finger's device) and fingers the letters.
# A run of n fingers has n+1 strips. Strip kinds alternate inside a run.
proc sic::plan::strips {seq} {
    if {[palindrome $seq]} { return [strips_mirrored $seq] }
    return [strips_greedy $seq]
}

# sic::plan::strips_mirrored SEQ: the runs of an even palindrome, mirror-symmetric:
# the right half planned from the centre outwards, the left half its mirror. The two
# middle fingers are one device and share the centre strip.
proc sic::plan::strips_mirrored {seq} {
    set n [expr {[llength $seq] / 2}]
    set right [strips_greedy [lrange $seq $n end]]
    set left {}
    foreach run [lreverse $right] {
        lassign $run kinds fingers
        lappend left [list [lreverse $kinds] [lreverse $fingers]]
    }
    # join the run that ends on the centre strip with the one that starts there
    lassign [lindex $left end] lk lf
    lassign [lindex $right 0] rk rf
    set mid [list [concat $lk [lrange $rk 1 end]] [concat $lf $rf]]
    return [concat [lrange $left 0 end-1] [list $mid] [lrange $right 1 end]]
}

proc sic::plan::strips_greedy {seq} {
    set runs {}
    set n [llength $seq]
    set i 0
    while {$i < $n} {
        # Open a run at finger i: look one finger ahead to choose the left strip.
        set a [lindex $seq $i]
        if {$i + 1 < $n && [lindex $seq [expr {$i + 1}]] eq $a} {
            set left S
        } else {
            set left D
        }
        set kinds [list $left]
        set fingers [list $a]
        set right [expr {$left eq "S" ? "D" : "S"}]
        lappend kinds $right
        incr i
        while {$i < $n} {
            set b [lindex $seq $i]
            set prev [lindex $fingers end]
            if {$right eq "S" || $b eq $prev} {
                lappend fingers $b
                set right [expr {$right eq "S" ? "D" : "S"}]
                lappend kinds $right
                incr i
            } else {
                break
            }
        }
        lappend runs [list $kinds $fingers]
    }
    return $runs
}

# sic::plan::outward SIDE W D0 D1 -> {y0 y1}: the y span of the distances D0..D1
# (D0 < D1) from the diffusion's edge on SIDE (below: under y 0; above: over y W).
proc sic::plan::outward {side W d0 d1} {
    if {$side eq "below"} { return [list [expr {-$d1}] [expr {-$d0}]] }
    return [list [expr {$W + $d0}] [expr {$W + $d1}]]
}

# sic::plan::mosrow ARGS: the whole plan of one transistor row.
#   -dev DEVDICT -w W -l L -seq LETTERS -dummies N   (or -runs RUNS in place of -seq)
#   -nets {A {drain DA gate GA} B {...}}  -source S -body B
#   -below NETS  -above NETS
# NETS: the nets routed on that side of the row, in track order from the row outward.
# A strip is contacted on each side that lists its net; a gate net listed on a side
# is picked up there, one pick-up row per gate net in the order listed, nearest the
# diffusion first. A net may be on both sides. The body is on neither: its strips
# and the dummy gates reach a body tap on each side.
# Returns a dict: fingers, strips, letters, devices, shapes, labels, pitch, sides,
# bbox, devarea (the rectangle of every gate, pick-up row and diffusion), tracks (one
# {NET Y0 Y1} a metal2 track), xspan (the tracks' {X0 X1}), tapd (the distance from the
# diffusion's edge to each body tap).
#
# Floor plan: the two sides are mirror images about the row's centre line. From the
# diffusion outward: a contact band where each strip's local interconnect meets
# metal1; one pick-up row per gate net of the side (a local-interconnect bus from a
# metal1 riser left of the row to the row's last active finger); a row of dummy-gate
# contacts; metal2 tracks over the pick-up rows, one per net of the side; the body
# tap, its metal1 doubled on metal2. A metal1 riser right of the row joins the two
# taps. The body pin is labelled on the lower tap's metal1 and on each tap's metal2,
# every other pin at the left end of each of its tracks (two when the net is on both
# sides). Nets listed at the same place on the two sides
# (GA below and GB above) get the same layers, lengths and neighbours, up to the x
# positions of their fingers and strips. Over the gates and diffusion lie only poly
# and local interconnect, so a shield on metal1 or above can cover them
# (sic::guardring).
proc sic::plan::mosrow {args} {
    array set o $args
    set dev $o(-dev)
    set W $o(-w); set L $o(-l)
    set nets $o(-nets)
    set src $o(-source); set body $o(-body)
    set r $sic::kit::rule
    foreach k [dict keys $r] { set $k [dict get $r $k] }
    set half [expr {$cont / 2.0}]

    # Strip nets and finger terminals, with the dummies added at both ends. -runs gives
    # the runs (as sic::plan::strips returns them) in place of -seq.
    set runs [expr {[info exists o(-runs)] ? $o(-runs) : [strips $o(-seq)]}]
    set rows {}
    foreach run $runs {
        lassign $run kinds fingers
        set snets {}
        for {set j 0} {$j < [llength $kinds]} {incr j} {
            set k [lindex $kinds $j]
            if {$k eq "S"} {
                lappend snets $src
            } else {
                # the drain of the finger beside it (either side belongs to one device);
                # beside a dummy finger D (a run of dummies, sic::plan::dummyruns): the body
                set f [lindex $fingers [expr {$j < [llength $fingers] ? $j : $j - 1}]]
                lappend snets [expr {$f eq "D" ? $body : [dict get $nets $f drain]}]
            }
        }
        lappend rows [list $snets $fingers]
    }
    set nd $o(-dummies)
    if {$nd > 0} {
        lassign [lindex $rows 0] snets fingers
        for {set k 0} {$k < $nd} {incr k} {
            set snets [linsert $snets 0 $body]
            set fingers [linsert $fingers 0 D]
        }
        lset rows 0 [list $snets $fingers]
        lassign [lindex $rows end] snets fingers
        for {set k 0} {$k < $nd} {incr k} {
            lappend snets $body
            lappend fingers D
        }
        lset rows end [list $snets $fingers]
    }
    # -balance {N1 N2}: two drains whose strip counts differ by one (an ABBA row ends on
    # two drain strips of A) are given equal counts: with two or more dummies at each
    # end, the strip between the two outermost dummies at the left end is the short
    # drain's, with a dummy gate at each of its edges as the long drain's end strips have.
    set balanced {}
    if {[info exists o(-balance)] && [llength $o(-balance)] == 2 && $nd >= 2} {
        set count [dict create]
        foreach n $o(-balance) { dict set count $n 0 }
        foreach row $rows {
            foreach n [lindex $row 0] { if {[dict exists $count $n]} { dict incr count $n } }
        }
        lassign $o(-balance) n1 n2
        set c1 [dict get $count $n1]; set c2 [dict get $count $n2]
        if {abs($c1 - $c2) == 1} {
            set short [expr {$c1 < $c2 ? $n1 : $n2}]
            lassign [lindex $rows 0] snets fingers
            lset snets 1 $short
            lset rows 0 [list $snets $fingers]
            set balanced $short
        }
    }

    # x positions: strip, gate, strip, ... per run; runs apart by break_gap.
    set pitch [expr {$L + $sd}]
    set x 0.0
    set strips {}
    set fingerl {}
    set diffs {}
    foreach row $rows {
        lassign $row snets fingers
        set x0 $x
        for {set j 0} {$j < [llength $snets]} {incr j} {
            lappend strips [dict create net [lindex $snets $j] x0 $x x1 [expr {$x + $sd}]]
            set x [expr {$x + $sd}]
            if {$j < [llength $fingers]} {
                set f [lindex $fingers $j]
                set s_l [lindex $snets $j]
                set s_r [lindex $snets [expr {$j + 1}]]
                if {$f eq "D"} {
                    # a dummy's gate is on the body; its strips are its drain and source
                    # (the body's strip counted as its source)
                    set g $body
                    if {$s_l eq $body} {
                        set d $s_r; set s $body
                    } else {
                        set d $s_l; set s $s_r
                    }
                } else {
                    set g [dict get $nets $f gate]
                    set d [dict get $nets $f drain]
                    set s $src
                }
                lappend fingerl [dict create letter $f x0 $x x1 [expr {$x + $L}] \
                    gate $g drain $d source $s]
                set x [expr {$x + $L}]
            }
        }
        lappend diffs [list $x0 $x]
        set x [expr {$x + $break_gap}]
    }
    set xmax [expr {$x - $break_gap}]

    # Devices for the netlist: fingers grouped by their terminals.
    set devices [dict create]
    foreach f $fingerl {
        set key [list [dict get $f drain] [dict get $f gate] [dict get $f source] $body]
        set m [expr {[dict exists $devices $key] ? [dict get $devices $key m] + 1 : 1}]
        dict set devices $key [dict create letter [dict get $f letter] m $m]
    }

    # Sides. Each lists its nets in track order from the row outward; a gate net on a
    # side is picked up there, in the order listed, nearest the diffusion first.
    set sides [dict create below $o(-below) above $o(-above)]
    set grows [dict create]
    dict for {side list} $sides {
        if {$body in $list} {
            error "sic::plan::mosrow: -$side lists the body $body (it reaches the taps)"
        }
        if {[llength [lsort -unique $list]] != [llength $list]} {
            error "sic::plan::mosrow: -$side lists a net twice ($list)"
        }
        dict set grows $side {}
    }
    foreach f $fingerl {
        if {[dict get $f letter] eq "D"} continue
        set g [dict get $f gate]
        set on 0
        dict for {side list} $sides {
            if {$g in $list} {
                incr on
                if {$g ni [dict get $grows $side]} { dict lappend grows $side $g }
            }
        }
        if {!$on} { error "sic::plan::mosrow: gate net $g is on neither side" }
    }
    # pick-up rows in the order the side lists its gate nets
    dict for {side list} $sides {
        dict set grows $side [lmap n $list {expr {$n in [dict get $grows $side] ? $n : [continue]}}]
    }
    foreach s $strips {
        set n [dict get $s net]
        if {$n ne $body && $n ni $o(-below) && $n ni $o(-above)} {
            error "sic::plan::mosrow: strip net $n is on neither side"
        }
    }

    # Distances from the diffusion's edge, outward; both sides use the same ones.
    #   contact band: mcon at d_mc0..d_mc1, the strips' local interconnect to d_li
    #   pick-up row k: poly pad at p(k)..p(k)+pad_h, its contact and bus at the outer
    #     part, a local-interconnect spacing (li_sp) beyond d_li; the dummies' row next
    #   tracks: track k at t0 + k track_pitch (over the pick-up rows)
    #   body tap: tap_gap beyond the last track and the last pick-up row
    set li_sp 0.17
    set d_mc0 $band_gap
    set d_mc1 [expr {$band_gap + $cont}]
    set d_li [expr {$d_mc1 + $li_end}]
    set pc_in [expr {$pad_h - 0.08 - $cont}]
    set p0 [expr {$d_li + $li_sp - $pc_in}]
    set rowp [expr {$pad_h + $row_gap}]
    set ngr 0; set ntr 0
    dict for {side list} $sides {
        set ngr [expr {max($ngr, [llength [dict get $grows $side]])}]
        set ntr [expr {max($ntr, [llength $list])}]
    }
    # the dummies' pick-up row, when the row has a dummy finger
    set hasdummy 0
    foreach f $fingerl { if {[dict get $f letter] eq "D"} { set hasdummy 1 } }
    set nrow [expr {$ngr + $hasdummy}]
    set t0 [expr {$d_li + $track_gap}]
    set outer [expr {$p0 + ($nrow - 1) * $rowp + $pad_h}]
    if {$ntr > 0} {
        set outer [expr {max($outer, $t0 + ($ntr - 1) * $track_pitch + $track_w + 0.01)}]
    }
    set d_tap0 [expr {$outer + $tap_gap}]
    set d_tc0 [expr {$d_tap0 + ($tap_h - $cont) / 2.0}]
    set d_tc1 [expr {$d_tc0 + $cont}]

    # riser x: the gate risers left of the row (pick-up row k at riser_pitch (k + 1)),
    # the body riser right of it; tracks from x_left to x_right
    set x_left [expr {-$riser_pitch * max($ngr, 1) - $riser_w / 2 - 0.2}]
    set x_bodyr [expr {$xmax + $riser_pitch}]
    set x_right [expr {$x_bodyr + $riser_w / 2 + 0.2}]
    # every gate bus runs from its riser to the row's last active finger
    set x_bus 0.0
    foreach f $fingerl {
        if {[dict get $f letter] ne "D"} {
            set x_bus [expr {max($x_bus, [sic::kit::snap [expr {([dict get $f x0] + [dict get $f x1]) / 2.0}]])}]
        }
    }

    set shapes {}
    set labels {}
    set tracks {}
    set pend [dict create]

    # Diffusion runs.
    foreach d $diffs {
        R [dict get $dev diff] [lindex $d 0] 0 [lindex $d 1] $W
    }

    dict for {side list} $sides {
        # track centres of this side's nets
        set tc [dict create]
        set k 0
        foreach n $list {
            dict set tc $n [expr {$t0 + $k * $track_pitch + $track_w / 2.0}]
            incr k
        }
        # the via end of a riser that lands on the track at distance C
        set vend [expr {$via_w / 2 + 0.03}]

        # Body tap, its metal1 out to the body riser; the body pin on the lower tap.
        lassign [outward $side $W $d_tap0 [expr {$d_tap0 + $tap_h}]] ty0 ty1
        R [dict get $dev tap] 0 $ty0 $xmax $ty1
        lassign [outward $side $W $d_tc0 $d_tc1] ty0 ty1
        R locali 0.04 $ty0 [expr {$xmax - 0.04}] $ty1
        R [dict get $dev tapc] 0.12 $ty0 [expr {$xmax - 0.12}] $ty1
        R mcon 0.12 $ty0 [expr {$xmax - 0.12}] $ty1
        R metal1 0.06 [expr {$ty0 - 0.06}] [expr {$x_bodyr + $riser_w / 2}] [expr {$ty1 + 0.06}]
        if {$side eq "below"} {
            lappend labels [list metal1 [sic::kit::snap 0.06] [sic::kit::snap [expr {$ty0 - 0.06}]] \
                [sic::kit::snap 0.36] [sic::kit::snap [expr {$ty1 + 0.06}]] $body]
        }
        # The tap's metal1 doubled on metal2 (a via1 at each end), with a body label
        # beside the left via: a parent reaches the body on metal2 on either side, as
        # every other pin. (Magic keeps one of two labels of one text on one box, so
        # the metal2 label is not on the metal1 label's box.)
        set bx1 [expr {$x_bodyr + $riser_w / 2}]
        R metal2 0.06 [expr {$ty0 - 0.06}] $bx1 [expr {$ty1 + 0.06}]
        set vy [expr {($ty0 + $ty1) / 2.0}]
        foreach vx [list [expr {0.36 + 0.05 + $via_w / 2}] [expr {$bx1 - 0.085 - $via_w / 2}]] {
            R via1 [expr {$vx - $via_w / 2}] [expr {$vy - $via_w / 2}] [expr {$vx + $via_w / 2}] [expr {$vy + $via_w / 2}]
        }
        lappend labels [list metal2 [sic::kit::snap 0.75] [sic::kit::snap [expr {$ty0 - 0.06}]] \
            [sic::kit::snap 1.05] [sic::kit::snap [expr {$ty1 + 0.06}]] $body]

        # Strips of this side's nets and of the body: contact band, metal1 out to the
        # net's track (the body: to the tap's metal1).
        foreach s $strips {
            set n [dict get $s net]
            if {$n ne $body && $n ni $list} continue
            set cx [sic::kit::snap [expr {([dict get $s x0] + [dict get $s x1]) / 2.0}]]
            lassign [outward $side $W $d_mc0 $d_mc1] my0 my1
            R mcon [expr {$cx - $half}] $my0 [expr {$cx + $half}] $my1
            if {$n eq $body} {
                set dend [expr {($d_tc0 + $d_tc1) / 2.0}]
            } else {
                set dend [expr {[dict get $tc $n] + $vend}]
                lassign [outward $side $W [expr {[dict get $tc $n] - $via_w / 2}] \
                    [expr {[dict get $tc $n] + $via_w / 2}]] vy0 vy1
                R via1 [expr {$cx - $via_w / 2}] $vy0 [expr {$cx + $via_w / 2}] $vy1
            }
            lassign [outward $side $W [expr {$d_mc0 - $m1_end}] $dend] my0 my1
            R metal1 [expr {$cx - $m1_w / 2}] $my0 [expr {$cx + $m1_w / 2}] $my1
        }

        # Gates: each finger picked up on this side reaches its pick-up row (the
        # dummies: the row after the gate rows) with a contact; the rest end poly_ext
        # beyond the diffusion. Dummy contacts drop to the tap. The poly's extent on
        # each side is kept in pend; it is drawn after both sides.
        set rows [dict get $grows $side]
        set i 0
        foreach f $fingerl {
            set gx0 [dict get $f x0]; set gx1 [dict get $f x1]
            # the centre snapped first, so that every cut drawn around it keeps its width
            set cx [sic::kit::snap [expr {($gx0 + $gx1) / 2.0}]]
            set dummy [expr {[dict get $f letter] eq "D"}]
            set k [expr {$dummy ? $ngr : [lsearch -exact $rows [dict get $f gate]]}]
            if {$k < 0} {
                dict set pend $i $side $poly_ext
                incr i
                continue
            }
            set p [expr {$p0 + $k * $rowp}]
            dict set pend $i $side [expr {$p + $pad_h}]
            lassign [outward $side $W [expr {$p + $pc_in}] [expr {$p + $pc_in + $cont}]] cy0 cy1
            R pc [expr {$cx - $half}] $cy0 [expr {$cx + $half}] $cy1
            if {$dummy} {
                lassign [outward $side $W [expr {$p + $pc_in - $li_end}] [expr {$d_tc0 + 0.01}]] ly0 ly1
                R locali [expr {$cx - $half}] $ly0 [expr {$cx + $half}] $ly1
            }
            incr i
        }
        # Gate buses, risers left of the row, up to each gate's track.
        set k 0
        foreach g $rows {
            set rx [expr {-$riser_pitch * ($k + 1)}]
            set p [expr {$p0 + $k * $rowp}]
            lassign [outward $side $W [expr {$p + $pc_in}] [expr {$p + $pc_in + $cont}]] cy0 cy1
            R locali [expr {$rx - $half - 0.08}] $cy0 [expr {$x_bus + $half + 0.08}] $cy1
            R mcon [expr {$rx - $half}] $cy0 [expr {$rx + $half}] $cy1
            set c [dict get $tc $g]
            set d0 [expr {min($p + $pc_in - $m1_end, $c - $vend)}]
            set d1 [expr {max($p + $pc_in + $cont + $m1_end, $c + $vend)}]
            lassign [outward $side $W $d0 $d1] my0 my1
            R metal1 [expr {$rx - $riser_w / 2}] $my0 [expr {$rx + $riser_w / 2}] $my1
            lassign [outward $side $W [expr {$c - $via_w / 2}] [expr {$c + $via_w / 2}]] vy0 vy1
            R via1 [expr {$rx - $via_w / 2}] $vy0 [expr {$rx + $via_w / 2}] $vy1
            incr k
        }

        # Tracks on metal2 across the row; a pin's label at the left end of each of its
        # tracks (a net on both sides has two), so a parent reaches it from either side.
        dict for {n c} $tc {
            lassign [outward $side $W [expr {$c - $track_w / 2}] [expr {$c + $track_w / 2}]] y0 y1
            R metal2 $x_left $y0 $x_right $y1
            lappend tracks [list $n [sic::kit::snap $y0] [sic::kit::snap $y1]]
            lappend labels [list metal2 [sic::kit::snap $x_left] [sic::kit::snap $y0] \
                [sic::kit::snap [expr {$x_left + 0.3}]] [sic::kit::snap $y1] $n]
        }
    }

    # Gate poly: one rectangle per finger, from its end below to its end above.
    set i 0
    foreach f $fingerl {
        R poly [dict get $f x0] [expr {-[dict get $pend $i below]}] \
            [dict get $f x1] [expr {$W + [dict get $pend $i above]}]
        incr i
    }

    # Strips' local interconnect: over the contact, out to the band of each side that
    # contacts the strip.
    foreach s $strips {
        set n [dict get $s net]
        set cx [sic::kit::snap [expr {([dict get $s x0] + [dict get $s x1]) / 2.0}]]
        set cy0 $cont_in; set cy1 [expr {$W - $cont_in}]
        R [dict get $dev diffc] [expr {$cx - $half}] $cy0 [expr {$cx + $half}] $cy1
        set y0 [expr {$n eq $body || $n in $o(-below) ? -$d_li : $cy0 - $li_end}]
        set y1 [expr {$n eq $body || $n in $o(-above) ? $W + $d_li : $cy1 + $li_end}]
        R locali [expr {$cx - $half}] $y0 [expr {$cx + $half}] $y1
    }

    # The body riser right of the row joins the two taps' metal1.
    R metal1 [expr {$x_bodyr - $riser_w / 2}] [expr {-$d_tc1 - 0.06}] \
        [expr {$x_bodyr + $riser_w / 2}] [expr {$W + $d_tc1 + 0.06}]

    # Well.
    set yb [expr {-$d_tap0 - $tap_h}]
    set yt [expr {$W + $d_tap0 + $tap_h}]
    set bbox [list $x_left [expr {$yb - 0.2}] $x_right [expr {$yt + 0.2}]]
    if {[dict get $dev well] ne "none"} {
        set wx0 [expr {min(-$well_enc, $x_left)}]
        set wx1 [expr {max($xmax + $well_enc, $x_right)}]
        R [dict get $dev well] $wx0 [expr {$yb - $well_enc}] $wx1 [expr {$yt + $well_enc}]
        set bbox [list $wx0 [expr {$yb - $well_enc}] $wx1 [expr {$yt + $well_enc}]]
    }

    set fx {}
    foreach f $fingerl { lappend fx [dict get $f letter] }
    set dpad [expr {$p0 + ($nrow - 1) * $rowp + $pad_h}]
    return [dict create fingers $fingerl strips $strips letters $fx devices $devices \
        shapes $shapes labels $labels pitch $pitch sides $sides balanced $balanced \
        tracks $tracks xspan [lmap v [list $x_left $x_right] {sic::kit::snap $v}] \
        tapd [sic::kit::snap $d_tap0] \
        devarea [lmap v [list 0 [expr {-$dpad}] $xmax [expr {$W + $dpad}]] {sic::kit::snap $v}] \
        bbox [lmap v $bbox {sic::kit::snap $v}]]
}

# --- Arrays of rows (sic::mirror -rows N) ---------------------------------------------

# sic::plan::grid COUNTS NF ROWS -> the finger letters of each row of a point-symmetric
# array, the bottom row first. COUNTS: a dict letter -> units, the reference first; a
# unit is NF fingers side by side. The T units stand in ROWS rows of C = T / ROWS unit
# places (slots), F = C NF fingers a row. Point symmetry: finger i of row r has the
# letter of finger F-1-i of row ROWS-1-r, so every branch's centroid lies on the
# array's centre in x and in y.
# The lower half of the slots (with a middle row's left half when ROWS is odd) is
# filled, the rest is its point image. A branch of an even unit count puts half its
# units in the lower half. A branch of an odd count splits one unit into two halves
# of NF/2 fingers at point-symmetric places: two such branches share a slot, half
# each, the one listed first on the side nearer the centre column. When the number of
# such branches is odd (T odd, so ROWS and C are odd), one of them (the reference when
# it is one, else the first) takes the centre slot of the middle row, whole.
# Slots are taken nearest the array's centre first (distance in slots: a slot one
# unit wide and one row high; ties: the row nearer the middle, then the column further
# left): the reference's slots, the shared slots, then the other branches' units
# spread in proportion (sic::plan::interleave, the largest branch first).
# Errors: a branch of an odd finger count, code {SIC ODD K FINGERS UNITS}; ROWS that
# does not divide T, code {SIC ROWS ROWS T}.
proc sic::plan::grid {counts nf rows} {
    set T 0
    dict for {k n} $counts {
        set f [expr {$n * $nf}]
        if {$f % 2} {
            return -code error -errorcode [list SIC ODD $k $f $n] \
                "branch $k has $f fingers ($n units of $nf); a point-symmetric array needs an even count"
        }
        incr T $n
    }
    if {$rows < 1 || $T % $rows} {
        return -code error -errorcode [list SIC ROWS $rows $T] \
            "$T units do not fill $rows rows of whole units"
    }
    set N $rows
    set C [expr {$T / $N}]
    set ref [lindex [dict keys $counts] 0]
    set mid [expr {$N % 2 ? ($N - 1) / 2 : -1}]

    # the slots of the lower half, nearest the centre first
    set keyed {}
    for {set r 0} {$r < $N / 2} {incr r} {
        for {set j 0} {$j < $C} {incr j} { lappend keyed [list $r $j] }
    }
    if {$mid >= 0} {
        for {set j 0} {$j < $C / 2} {incr j} { lappend keyed [list $mid $j] }
    }
    set keyed [lmap s $keyed {
        lassign $s r j
        set dx [expr {$j + 0.5 - $C / 2.0}]
        set dy [expr {$r + 0.5 - $N / 2.0}]
        list [expr {$dx * $dx + $dy * $dy}] $r $j
    }]
    set keyed [lsort -real -index 0 [lsort -integer -decreasing -index 1 \
        [lsort -integer -index 2 $keyed]]]
    set order [lmap e $keyed {lrange $e 1 2}]

    # what fills them, in that order
    set odd [lmap {k n} $counts {expr {$n % 2 ? $k : [continue]}}]
    set centre ""
    if {[llength $odd] % 2} {
        set centre [expr {$ref in $odd ? $ref : [lindex $odd 0]}]
        set odd [lsearch -all -inline -not -exact $odd $centre]
    }
    set pairs {}
    foreach {a b} $odd { lappend pairs [list $a $b] }
    set fill {}
    if {[llength $pairs] && $ref in [lindex $pairs 0]} {
        lappend fill [list pair {*}[lindex $pairs 0]]
        set pairs [lrange $pairs 1 end]
    }
    for {set i 0} {$i < [dict get $counts $ref] / 2} {incr i} { lappend fill [list unit $ref] }
    foreach p $pairs { lappend fill [list pair {*}$p] }
    if {[llength $fill] > [llength $order]} {
        error "sic::plan::grid: [llength $fill] fillings for [llength $order] slots"
    }
    set at [dict create]
    foreach s [lrange $order 0 [expr {[llength $fill] - 1}]] f $fill { dict set at $s $f }
    # The other branches' units: each branch's units shared among the slots left of the
    # centre column, on it and right of it in proportion to their numbers (cumulative
    # rounding, the largest branch first: every region's total is its slot count, every
    # branch's share within one unit of its proportion), so that each branch has as
    # many units in every quarter of the array; in each region spread in proportion
    # along the region's slots, nearest the centre first.
    set rest [dict create]
    dict for {k n} $counts {
        if {$k ne $ref && $n / 2 > 0} { dict set rest $k [expr {$n / 2}] }
    }
    set rest [lsort -stride 2 -index 1 -integer -decreasing $rest]
    set free [lrange $order [llength $fill] end]
    set regions [dict create left {} centre {} right {}]
    foreach s $free {
        set x [expr {[lindex $s 1] + 0.5 - $C / 2.0}]
        dict lappend regions [expr {$x < 0 ? "left" : ($x > 0 ? "right" : "centre")}] $s
    }
    set total [llength $free]
    set share [dict create]
    dict for {reg slots} $regions {
        if {![llength $slots]} continue
        set cum 0
        set given 0
        set part [dict create]
        dict for {k u} $rest {
            incr cum $u
            set upto [expr {int(floor(double($cum) * [llength $slots] / $total + 0.5))}]
            dict set part $k [expr {$upto - $given}]
            set given $upto
        }
        dict set share $reg $part
    }
    # the last region takes what the others left, so each branch's units add up
    set regs [dict keys $share]
    dict for {k u} $rest {
        set left $u
        foreach reg [lrange $regs 0 end-1] { incr left -[dict get $share $reg $k] }
        dict set share [lindex $regs end] $k $left
    }
    dict for {reg part} $share {
        set part [dict filter $part value {[1-9]*}]
        set slots [dict get $regions $reg]
        set seq [expr {[dict size $part] ? [interleave $part] : {}}]
        if {[llength $seq] != [llength $slots]} {
            error "sic::plan::grid: [llength $seq] units for the [llength $slots] slots $reg of the centre column"
        }
        foreach s $slots k $seq { dict set at $s [list unit $k] }
    }

    # the fingers of a slot: a unit, or two halves (the first branch of the pair on the
    # side nearer the centre column)
    set h [expr {$nf / 2}]
    set slot {{at r j C nf h} {
        lassign [dict get $at [list $r $j]] kind a b
        if {$kind eq "unit"} { return [lrepeat $nf $a] }
        if {$j + 0.5 < $C / 2.0} { return [concat [lrepeat $h $b] [lrepeat $h $a]] }
        return [concat [lrepeat $h $a] [lrepeat $h $b]]
    }}
    set out [lrepeat $N {}]
    for {set r 0} {$r < $N / 2} {incr r} {
        set row {}
        for {set j 0} {$j < $C} {incr j} { lappend row {*}[apply $slot $at $r $j $C $nf $h] }
        lset out $r $row
        lset out [expr {$N - 1 - $r}] [lreverse $row]
    }
    if {$mid >= 0} {
        set left {}
        for {set j 0} {$j < $C / 2} {incr j} { lappend left {*}[apply $slot $at $mid $j $C $nf $h] }
        set c [expr {$C % 2 ? [lrepeat $nf $centre] : {}}]
        lset out $mid [concat $left $c [lreverse $left]]
    }
    return $out
}

# sic::plan::segruns SEQ BREAKS -> the runs of SEQ (as sic::plan::strips returns them)
# with a diffusion break at each boundary of BREAKS (boundary b: between finger b-1 and
# finger b); each piece between two breaks is planned by sic::plan::strips_greedy.
proc sic::plan::segruns {seq breaks} {
    set n [llength $seq]
    set runs {}
    set i 0
    foreach b [concat [lsort -integer -unique $breaks] $n] {
        if {$b <= $i || $b > $n} continue
        lappend runs {*}[strips_greedy [lrange $seq $i [expr {$b - 1}]]]
        set i $b
    }
    return $runs
}

# sic::plan::bounds RUNS -> the boundaries where RUNS break (the fingers before each run
# but the first).
proc sic::plan::bounds {runs} {
    set out {}
    set n 0
    foreach run [lrange $runs 0 end-1] {
        incr n [llength [lindex $run 1]]
        lappend out $n
    }
    return $out
}

# sic::plan::mirror_runs RUNS -> the runs of the mirror image, left to right.
proc sic::plan::mirror_runs {runs} {
    return [lmap run [lreverse $runs] {
        lassign $run kinds fingers
        list [lreverse $kinds] [lreverse $fingers]
    }]
}

# sic::plan::palruns SEQ BREAKS -> the runs of a palindrome SEQ of even length, mirror
# symmetric (as strips_mirrored), with breaks at BREAKS (a set equal to its mirror): the
# right half planned from the centre outward between the breaks, the left half its
# mirror; the two middle fingers share the centre strip unless BREAKS holds the centre.
proc sic::plan::palruns {seq breaks} {
    set h [expr {[llength $seq] / 2}]
    set right [segruns [lrange $seq $h end] [lmap b $breaks {expr {$b > $h ? $b - $h : [continue]}}]]
    set left [mirror_runs $right]
    if {$h in $breaks} { return [concat $left $right] }
    lassign [lindex $left end] lk lf
    lassign [lindex $right 0] rk rf
    set mid [list [concat $lk [lrange $rk 1 end]] [concat $lf $rf]]
    return [concat [lrange $left 0 end-1] [list $mid] [lrange $right 1 end]]
}

# sic::plan::rowruns ROWS -> {RUNS BREAKS}: the runs of each row of a point-symmetric
# array (ROWS: each row's finger letters, the bottom row first; row N-1-r is row r
# reversed, a middle row a palindrome of even length) and the boundaries where every row
# breaks. Row r of the lower half is planned left to right (strips_greedy between the
# breaks), row N-1-r is its mirror image, a middle row is mirror-symmetric
# (sic::plan::palruns). Every row breaks at the same boundaries, so that finger i of
# every row lies at one x: the boundaries are the union of the rows' own breaks, grown
# until no row adds one.
proc sic::plan::rowruns {rows} {
    set n [llength $rows]
    for {set r 0} {$r < $n} {incr r} {
        set m [expr {$n - 1 - $r}]
        if {[lindex $rows $m] ne [lreverse [lindex $rows $r]]} {
            error "sic::plan::rowruns: row $m is not row $r reversed"
        }
        if {$r == $m && [llength [lindex $rows $r]] % 2} {
            error "sic::plan::rowruns: the middle row has an odd finger count"
        }
    }
    set breaks {}
    while 1 {
        set out {}
        for {set r 0} {$r < $n} {incr r} {
            set m [expr {$n - 1 - $r}]
            if {$r < $m} {
                lappend out [segruns [lindex $rows $r] $breaks]
            } elseif {$r == $m} {
                lappend out [palruns [lindex $rows $r] $breaks]
            } else {
                lappend out [mirror_runs [lindex $out $m]]
            }
        }
        set all $breaks
        foreach runs $out { lappend all {*}[bounds $runs] }
        set all [lsort -integer -unique $all]
        if {$all eq $breaks} { return [list $out $breaks] }
        set breaks $all
    }
}

# sic::plan::dummyruns N BREAKS -> the runs of a row of N dummy fingers (letter D) with
# breaks at BREAKS; in each run the strips alternate, the body first (kind D: a strip
# beside a dummy finger is on the body, sic::plan::mosrow) and the source (kind S).
proc sic::plan::dummyruns {n breaks} {
    set runs {}
    set i 0
    foreach b [concat [lsort -integer -unique $breaks] $n] {
        if {$b <= $i || $b > $n} continue
        set kinds {}
        for {set j 0} {$j <= $b - $i} {incr j} { lappend kinds [expr {$j % 2 ? "S" : "D"}] }
        lappend runs [list $kinds [lrepeat [expr {$b - $i}] D]]
        set i $b
    }
    return $runs
}

# sic::plan::shifty ITEM DY -> a shape or label {LAYER X0 Y0 X1 Y1 ...} moved up by DY.
proc sic::plan::shifty {item dy} {
    lset item 2 [sic::kit::snap [expr {[lindex $item 2] + $dy}]]
    lset item 4 [sic::kit::snap [expr {[lindex $item 4] + $dy}]]
    return $item
}

# sic::plan::mosgrid ARGS: the plan of an array of transistor rows.
#   -dev DEVDICT -w W -l L -rows {LETTERS ...} -dummies ND
#   -nets {A {drain DA gate GA} ...} -source S -body B -below NETS -above NETS
#   ?-colw {NET WIDTH ...}?
# -rows: each row's finger letters, the bottom row first, point-symmetric (as
# sic::plan::grid gives them). Each row is a sic::plan::mosrow with the sides -below
# and -above, ND dummy fingers at each end and the runs of sic::plan::rowruns: every
# row breaks its diffusion at the same boundaries, so finger i of every row lies at one
# x and every row has one length. ND dummy rows close the array at the bottom and at the
# top: F + 2 ND dummy fingers each (F: the fingers of a row), gates on the body, strips
# alternately on the body and on the source (a finger between two strips of one net
# would extract with a missing terminal), the source on a track each side.
# The rows share their body taps: a row's upper tap is the next row's lower tap.
# Each net's tracks are joined across the rows by a metal1 column left of the rows
# (the source, the gates, then the other nets in dictionary order; a column riser_w wide
# or as -colw gives, the columns riser_pitch - riser_w apart), each track extended on
# metal2 to its column and a via1 there.
# Returns a dict as sic::plan::mosrow does (fingers and strips each with y0, the row's
# diffusion y, and row, its index from the bottom; letters row by row), plus rows (each
# row's letters, the dummy rows included), rowy (each row's diffusion y0), breaks (the
# boundaries of the active rows) and columns (one {NET X WIDTH} a column).
proc sic::plan::mosgrid {args} {
    array set o $args
    set W $o(-w)
    set nd $o(-dummies)
    set r $sic::kit::rule
    foreach k [dict keys $r] { set $k [dict get $r $k] }
    lassign [rowruns $o(-rows)] runs breaks
    set F [llength [lindex $o(-rows) 0]]
    set common [list -dev $o(-dev) -w $W -l $o(-l) -nets $o(-nets) -source $o(-source) \
        -body $o(-body)]
    set drow [list -runs [dummyruns [expr {$F + 2 * $nd}] [lmap b $breaks {expr {$b + $nd}}]] \
        -dummies 0 -below [list $o(-source)] -above [list $o(-source)]]
    set specs {}
    for {set k 0} {$k < $nd} {incr k} { lappend specs $drow }
    foreach rr $runs {
        lappend specs [list -runs $rr -dummies $nd -below $o(-below) -above $o(-above)]
    }
    for {set k 0} {$k < $nd} {incr k} { lappend specs $drow }

    set shapes {}; set labels {}; set fingers {}; set strips {}; set tracks {}
    set letters {}; set rowl {}; set rowy {}
    set devices [dict create]
    set prev {}
    set y 0.0
    set i 0
    foreach spec $specs {
        set p [mosrow {*}$common {*}$spec]
        if {$prev ne ""} {
            set y [sic::kit::snap [expr {$y + $W + [dict get $prev tapd] + [dict get $p tapd] + $tap_h}]]
        }
        set y [sic::kit::snap $y]
        lappend rowy $y
        foreach s [dict get $p shapes] { lappend shapes [shifty $s $y] }
        foreach l [dict get $p labels] {
            set l [shifty $l $y]
            if {$l ni $labels} { lappend labels $l }
        }
        foreach f [dict get $p fingers] { lappend fingers [dict merge $f [dict create y0 $y row $i]] }
        foreach s [dict get $p strips] { lappend strips [dict merge $s [dict create y0 $y row $i]] }
        foreach t [dict get $p tracks] {
            lassign $t n y0 y1
            lappend tracks [list $n [sic::kit::snap [expr {$y0 + $y}]] [sic::kit::snap [expr {$y1 + $y}]]]
        }
        dict for {key d} [dict get $p devices] {
            if {[dict exists $devices $key]} {
                dict set devices $key m [expr {[dict get $devices $key m] + [dict get $d m]}]
            } else {
                dict set devices $key $d
            }
        }
        lappend rowl [dict get $p letters]
        lappend letters {*}[dict get $p letters]
        if {$i == 0} {
            lassign [dict get $p bbox] bx0 by0 bx1 by1
            lassign [dict get $p devarea] ax0 ay0 ax1 ay1
            set ay0 [sic::kit::snap [expr {$ay0 + $y}]]
            set by0 [sic::kit::snap [expr {$by0 + $y}]]
            lassign [dict get $p xspan] x_left x_right
        }
        set by1 [sic::kit::snap [expr {[lindex [dict get $p bbox] 3] + $y}]]
        set ay1 [sic::kit::snap [expr {[lindex [dict get $p devarea] 3] + $y}]]
        set prev $p
        incr i
    }

    # the columns: the source, the gates, then the other nets
    set gates {}
    dict for {k v} $o(-nets) {
        if {[dict get $v gate] ni $gates} { lappend gates [dict get $v gate] }
    }
    set others {}
    foreach n [concat $o(-below) $o(-above)] {
        if {$n ne $o(-source) && $n ni $gates && $n ni $others} { lappend others $n }
    }
    set cols [concat [list $o(-source)] [lmap g $gates {expr {$g in [concat $o(-below) $o(-above)] ? $g : [continue]}}] \
        [lsort -dictionary $others]]
    set columns {}
    set colw [expr {[info exists o(-colw)] ? $o(-colw) : {}}]
    # each metal reaches 0.03 um past a via1 in one direction (via.5a, met2.5)
    set vend [expr {$via_w / 2 + 0.03}]
    set xe [expr {$x_left - 0.1}]
    foreach n $cols {
        set ts [lmap t $tracks {expr {[lindex $t 0] eq $n ? $t : [continue]}}]
        if {[llength $ts] < 2} continue
        set cw [expr {[dict exists $colw $n] ? [dict get $colw $n] : $riser_w}]
        set xc [expr {$xe - $cw / 2}]
        set ycs [lmap t $ts {expr {([lindex $t 1] + [lindex $t 2]) / 2.0}}]
        set ylo [tcl::mathfunc::min {*}$ycs]
        set yhi [tcl::mathfunc::max {*}$ycs]
        R metal1 [expr {$xc - $cw / 2}] [expr {$ylo - $vend}] \
            [expr {$xc + $cw / 2}] [expr {$yhi + $vend}]
        foreach t $ts yc $ycs {
            R via1 [expr {$xc - $via_w / 2}] [expr {$yc - $via_w / 2}] \
                [expr {$xc + $via_w / 2}] [expr {$yc + $via_w / 2}]
            R metal2 [expr {$xc - max($cw / 2, $vend)}] [lindex $t 1] $x_left [lindex $t 2]
        }
        lappend columns [list $n [sic::kit::snap $xc] [sic::kit::snap $cw]]
        set xl [expr {$xc - max($cw / 2, $vend)}]
        set xe [expr {$xc - $cw / 2 - ($riser_pitch - $riser_w)}]
    }
    if {[llength $columns]} { set bx0 [sic::kit::snap [expr {min($bx0, $xl)}]] }

    return [dict create fingers $fingers strips $strips letters $letters devices $devices \
        shapes $shapes labels $labels pitch [expr {$o(-l) + $sd}] \
        sides [dict create below $o(-below) above $o(-above)] balanced {} \
        tracks $tracks xspan [list [sic::kit::snap $bx0] $x_right] \
        devarea [list $ax0 $ay0 $ax1 $ay1] bbox [list $bx0 $by0 $bx1 $by1] \
        rows $rowl rowy $rowy breaks $breaks columns $columns]
}
