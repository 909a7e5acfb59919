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
#               half, and the right half its mirror image.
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
                    error "-pattern centroid: branch $k has $f fingers ($n units of $nf); a mirror-symmetric row needs an even count"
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

# sic::plan::mosrow ARGS: the whole plan of one transistor row.
#   -dev DEVDICT -w W -l L -seq LETTERS -dummies N
#   -nets {A {drain DA gate GA} B {...}}  -source S -body B
#   -rows {gate nets, one pick-up row each, nearest the diffusion first}
#   -tracks {nets in track order, bottom up}
# Returns a dict: fingers, strips, letters, devices, shapes, labels, pitch, bbox,
# devarea (the rectangle of every gate and diffusion).
#
# Floor plan, bottom up: the body tap with the body pin on its metal1; one row of
# dummy-gate contacts; one pick-up row per gate net (local interconnect bus, left
# to a metal1 riser beside the row); the diffusion; a contact band where each strip's
# local interconnect meets metal1; metal2 tracks, one per net, with the pin labels.
# Over the gates and diffusion lie only poly and local interconnect, so a shield on
# metal1 or above can cover them (sic::guardring).
proc sic::plan::mosrow {args} {
    array set o $args
    set dev $o(-dev)
    set W $o(-w); set L $o(-l)
    set nets $o(-nets)
    set src $o(-source); set body $o(-body)
    set r $sic::kit::rule
    foreach k [dict keys $r] { set $k [dict get $r $k] }
    set half [expr {$cont / 2.0}]

    # Strip nets and finger terminals, with the dummies added at both ends.
    set runs [strips $o(-seq)]
    set rows {}
    foreach run $runs {
        lassign $run kinds fingers
        set snets {}
        for {set j 0} {$j < [llength $kinds]} {incr j} {
            set k [lindex $kinds $j]
            if {$k eq "S"} {
                lappend snets $src
            } else {
                # the drain of the finger beside it (either side belongs to one device)
                set f [lindex $fingers [expr {$j < [llength $fingers] ? $j : $j - 1}]]
                lappend snets [dict get $nets $f drain]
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
                    set g $body; set d [expr {$s_l eq $body ? $s_r : $s_l}]; set s $body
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

    # y levels: pick-up rows under the diffusion (gate nets, then dummies), the tap
    # under them; the contact band and the tracks above.
    set nrow [llength $o(-rows)]
    set rowtop {}
    for {set k 0} {$k <= $nrow} {incr k} {
        lappend rowtop [expr {-$pc_gap - $k * ($pad_h + $row_gap)}]
    }
    set y_dummy_top [lindex $rowtop end]
    set y_tap1 [expr {$y_dummy_top - $pad_h - $tap_gap}]
    set y_tap0 [expr {$y_tap1 - $tap_h}]
    set y_mc0 [expr {$W + $band_gap}]
    set y_mc1 [expr {$y_mc0 + $cont}]
    set y_track0 [expr {$y_mc1 + $li_end + $track_gap}]
    set tracks $o(-tracks)
    if {$nd > 0 && $body ni $tracks} { lappend tracks $body }
    set trackc [dict create]
    set k 0
    foreach net $tracks {
        dict set trackc $net [expr {$y_track0 + $k * $track_pitch + $track_w / 2.0}]
        incr k
    }
    set y_top [expr {$y_track0 + ($k - 1) * $track_pitch + $track_w}]
    # riser x: gate risers left of the row, the body riser right of it
    set riserx [dict create]
    set k 1
    foreach g $o(-rows) {
        dict set riserx $g [expr {-$riser_pitch * $k}]
        incr k
    }
    set x_left [expr {-$riser_pitch * $nrow - $riser_w / 2 - 0.2}]
    set x_bodyr [expr {$xmax + $riser_pitch}]
    set x_right [expr {$x_bodyr + $riser_w / 2 + 0.2}]

    set shapes {}
    set labels {}

    # Diffusion runs.
    foreach d $diffs {
        R [dict get $dev diff] [lindex $d 0] 0 [lindex $d 1] $W
    }
    # Tap row under the whole row; its metal1 reaches the body riser; the body pin.
    R [dict get $dev tap] 0 $y_tap0 $xmax $y_tap1
    set tcy0 [expr {$y_tap0 + ($tap_h - $cont) / 2.0}]
    set tcy1 [expr {$tcy0 + $cont}]
    R locali 0.04 $tcy0 [expr {$xmax - 0.04}] $tcy1
    R [dict get $dev tapc] 0.12 $tcy0 [expr {$xmax - 0.12}] $tcy1
    R mcon 0.12 $tcy0 [expr {$xmax - 0.12}] $tcy1
    R metal1 0.06 [expr {$tcy0 - 0.06}] [expr {$x_bodyr + $riser_w / 2}] [expr {$tcy1 + 0.06}]
    lappend labels [list metal1 [sic::kit::snap 0.06] [sic::kit::snap [expr {$tcy0 - 0.06}]] \
        [sic::kit::snap 0.36] [sic::kit::snap [expr {$tcy1 + 0.06}]] $body]
    if {[dict exists $trackc $body]} {
        set tc [dict get $trackc $body]
        R metal1 [expr {$x_bodyr - $riser_w / 2}] [expr {$tcy0 - 0.06}] \
            [expr {$x_bodyr + $riser_w / 2}] [expr {$tc + $via_w / 2 + 0.03}]
        R via1 [expr {$x_bodyr - $via_w / 2}] [expr {$tc - $via_w / 2}] \
            [expr {$x_bodyr + $via_w / 2}] [expr {$tc + $via_w / 2}]
    }
    set y_tapli $tcy1

    # Strips: contact over the diffusion, local interconnect up to the contact band,
    # metal1 from there up to the net's track.
    foreach s $strips {
        set cx [sic::kit::snap [expr {([dict get $s x0] + [dict get $s x1]) / 2.0}]]
        set cy0 $cont_in; set cy1 [expr {$W - $cont_in}]
        R [dict get $dev diffc] [expr {$cx - $half}] $cy0 [expr {$cx + $half}] $cy1
        R locali [expr {$cx - $half}] [expr {$cy0 - $li_end}] [expr {$cx + $half}] [expr {$y_mc1 + $li_end}]
        R mcon [expr {$cx - $half}] $y_mc0 [expr {$cx + $half}] $y_mc1
        set tc [dict get $trackc [dict get $s net]]
        R metal1 [expr {$cx - $m1_w / 2}] [expr {$y_mc0 - $m1_end}] [expr {$cx + $m1_w / 2}] \
            [expr {$tc + $via_w / 2 + 0.03}]
        R via1 [expr {$cx - $via_w / 2}] [expr {$tc - $via_w / 2}] [expr {$cx + $via_w / 2}] [expr {$tc + $via_w / 2}]
    }

    # Gates: poly down to the net's pick-up row (dummies: the last row), a contact,
    # a local interconnect bus per gate net; dummies' contacts drop to the tap.
    set bus [dict create]
    foreach f $fingerl {
        set gx0 [dict get $f x0]; set gx1 [dict get $f x1]
        # the centre snapped first, so that every cut drawn around it keeps its width
        set cx [sic::kit::snap [expr {($gx0 + $gx1) / 2.0}]]
        set g [dict get $f gate]
        set dummy [expr {[dict get $f letter] eq "D"}]
        set k [expr {$dummy ? $nrow : [lsearch -exact $o(-rows) $g]}]
        if {$k < 0} { error "sic::plan::mosrow: gate net $g has no pick-up row" }
        set ptop [lindex $rowtop $k]
        set pbot [expr {$ptop - $pad_h}]
        R poly $gx0 $pbot $gx1 [expr {$W + $poly_ext}]
        set py0 [expr {$pbot + 0.08}]
        set py1 [expr {$py0 + $cont}]
        R pc [expr {$cx - $half}] $py0 [expr {$cx + $half}] $py1
        if {$dummy} {
            R locali [expr {$cx - $half}] [expr {$y_tapli - 0.01}] [expr {$cx + $half}] [expr {$py1 + $li_end}]
        } elseif {![dict exists $bus $g]} {
            dict set bus $g [dict create x1 $cx y0 $py0 y1 $py1]
        } else {
            dict set bus $g x1 $cx
        }
    }
    dict for {g b} $bus {
        set rx [dict get $riserx $g]
        set y0 [dict get $b y0]; set y1 [dict get $b y1]
        R locali [expr {$rx - $half - 0.08}] $y0 [expr {[dict get $b x1] + $half + 0.08}] $y1
        R mcon [expr {$rx - $half}] $y0 [expr {$rx + $half}] $y1
        set tc [dict get $trackc $g]
        R metal1 [expr {$rx - $riser_w / 2}] [expr {$y0 - $m1_end}] [expr {$rx + $riser_w / 2}] \
            [expr {$tc + $via_w / 2 + 0.03}]
        R via1 [expr {$rx - $via_w / 2}] [expr {$tc - $via_w / 2}] [expr {$rx + $via_w / 2}] [expr {$tc + $via_w / 2}]
    }

    # Tracks on metal2 across the row; each pin's label at the left end of its track.
    # The body pin has a second label on its track (when the row has one), so that a
    # parent reaches every pin on metal2.
    dict for {net tc} $trackc {
        set y0 [expr {$tc - $track_w / 2}]; set y1 [expr {$tc + $track_w / 2}]
        R metal2 $x_left $y0 $x_right $y1
        lappend labels [list metal2 [sic::kit::snap $x_left] [sic::kit::snap $y0] \
            [sic::kit::snap [expr {$x_left + 0.3}]] [sic::kit::snap $y1] $net]
    }

    # Well.
    set bbox [list $x_left [expr {$y_tap0 - 0.2}] $x_right $y_top]
    if {[dict get $dev well] ne "none"} {
        set wx0 [expr {min(-$well_enc, $x_left)}]
        set wx1 [expr {max($xmax + $well_enc, $x_right)}]
        set wy0 [expr {$y_tap0 - $well_enc}]
        R [dict get $dev well] $wx0 $wy0 $wx1 [expr {$W + $well_enc}]
        set bbox [list $wx0 $wy0 $wx1 $y_top]
    }

    set fx {}
    foreach f $fingerl { lappend fx [dict get $f letter] }
    return [dict create fingers $fingerl strips $strips letters $fx devices $devices \
        shapes $shapes labels $labels pitch $pitch tracks $tracks \
        devarea [lmap v [list 0 [expr {[lindex $rowtop end] - $pad_h}] $xmax $W] {sic::kit::snap $v}] \
        bbox [lmap v $bbox {sic::kit::snap $v}]]
}
