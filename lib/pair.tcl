# sic::pair and sic::mirror: matched transistors in one row of fingers, on the
# planner's sic::plan::mosrow.
#
#   sic::pair -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp
# -w and -l are the finger's width and length (um), -nf the fingers of each device.
# Patterns, letters per finger: ABBA (common centroid, one diffusion), ABAB
# (interdigitated, a diffusion break after each AB), AABB (two fingers each in turn),
# CC2 (AABBBBAA: common centroid in pairs of fingers that share a drain; the row ends
# on source strips, so each drain has nf/2 strips; -nf a multiple of 4).
# Pins, in order: DA DB GA GB S B (drains, gates, common source, body).
#
#   sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid
# -ratio gives the units of each branch, the first the reference; a unit is -nf
# fingers (default 2). Patterns: centroid (mirror-symmetric row), interdigit (units
# spread in proportion or mirrored, every two branches' centroids within one finger
# pitch in the drawn row, else an error), sidebyside (each branch's units together,
# in branch order).
# Pins, in order: D0 D1 ... (one drain per branch), G, S, B.
#
#   sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8
# -rows N (2 or more, -pattern centroid): the units in N rows, point-symmetric about the
# array's centre (sic::plan::grid), each row drawn as one row is, the rows stacked on
# shared body taps inside -dummies dummy rows, each net's tracks joined across the rows
# by a metal1 column left of the rows (sic::plan::mosgrid).
#
# Both: -dummies fingers at each row end, gates and outer diffusion on the body.

namespace eval sic {}

# The kit's least finger width and length over its MOS devices, for the help.
proc sic::mos_least {key} {
    return [lsort -unique -real [lmap {n d} $sic::kit::mos {dict get $d $key}]]
}

# The option rows shared by sic::pair and sic::mirror: -dev, -w, -l.
proc sic::mos_rows {} {
    set devs [join [dict keys $sic::kit::mos] " or "]
    set lmin [join [sic::mos_least lmin] ", "]
    return [list \
        [list dev {} required "$devs"] \
        [list w 1 posnum "finger width, um: at least the kit's [join [sic::mos_least wmin] {, }], on the $sic::kit::grid um grid"] \
        [list l {} any "finger length, um: at least the kit's minimum for -dev, on the $sic::kit::grid um grid" \
            "the kit's minimum ($lmin)"] \
    ]
}

sic::command sic::pair -synopsis "sic::pair -dev DEVICE ?-option value ...?" \
    -draws "two matched MOS devices in one row of fingers, dummies at both ends, a body tap on each side" \
    -pins "DA DB GA GB S B (drain A, drain B, gate A, gate B, common source, body)" \
    -spec [concat [sic::mos_rows] {
        {nf 2 posint "fingers of each device: ABBA, ABAB and AABB take an even count, CC2 a multiple of 4"}
        {pattern ABBA {oneof ABBA ABAB AABB CC2} "finger order, letters per finger: ABBA, ABAB, AABB or CC2 (AABBBBAA)"}
        {dummies 1 nonneg_int "dummy fingers at each row end"}
        {name {} any "cell name: letters, digits and _; default pair_DEV_wW_lL_nfNF_PATTERN, a decimal point written p" "from the parameters"}
    }]

sic::command sic::mirror -synopsis "sic::mirror -dev DEVICE ?-option value ...?" \
    -draws "a current mirror of 2 to 24 branches in one row of fingers, or with -rows N in N rows (a point-symmetric array in a ring of dummies), the reference D0 first" \
    -pins "D0 D1 ... (one drain per branch), G, S, B" \
    -spec [concat [sic::mos_rows] {
        {ratio {1 1} any "units of each branch, the reference (D0) first: 2 to 24 positive integers"}
        {nf 2 posint "fingers of one unit; centroid needs an even count (ratio x nf) in every branch"}
        {pattern centroid {oneof centroid interdigit sidebyside} "centroid (mirror-symmetric row), interdigit (every two branches' centroids within one finger pitch, else an error) or sidebyside (each branch's units together, in branch order)"}
        {rows 1 posint "rows of units: 1, one row; 2 or more (-pattern centroid), a point-symmetric array of that many rows, which must divide the unit count (the sum of -ratio)"}
        {dummies 1 nonneg_int "dummy fingers at each row end; with -rows 2 or more, also dummy rows at the bottom and at the top"}
        {name {} any "cell name: letters, digits and _; default mirror_DEV_wW_lL_rRATIO_PATTERN (_nfNF and _rowsN before _PATTERN when -nf is not 2 and -rows is not 1), a decimal point written p" "from the parameters"}
    }]

# sic::mos_options CMD ARGS NAMEFMT: the options of CMD (sic::spec CMD) with the common
# checks of -dev, -w, -l and -name. NAMEFMT builds the default name from the options.
proc sic::mos_options {cmd arglist namefmt} {
    set o [sic::options $cmd [sic::spec $cmd] $arglist]
    if {[catch {sic::kit::device [dict get $o dev]} d]} {
        error "$cmd: option $d"
    }
    if {[dict get $o l] eq ""} { dict set o l [dict get $d lmin] }
    foreach k {w l} {
        set v [dict get $o $k]
        if {![sic::kit::isnum $v] || $v <= 0} {
            error "$cmd: option -$k must be a positive number in um (given: $v)"
        }
        if {$v < [dict get $d ${k}min]} {
            error "$cmd: option -$k $v is below the minimum [dict get $d ${k}min] um of [dict get $o dev]"
        }
        if {![sic::kit::ongrid $v]} {
            error "$cmd: option -$k $v is off the $sic::kit::grid um grid"
        }
    }
    if {[dict get $o name] eq ""} {
        dict set o name [string map {. p} [uplevel 0 [list apply [list o $namefmt] $o]]]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o name]]} {
        error "$cmd: option -name must be a cell name of letters, digits and _ (given: [dict get $o name])"
    }
    return $o
}

# sic::mos_emit CMD OPTS PLAN KEYS: draws the planned cell and writes its three views.
proc sic::mos_emit {cmd o plan keys} {
    set name [dict get $o name]
    set sp [sic::views::spice $name [dict get $plan pins] [dict get $plan devices] \
        [dict get $plan model] [dict get $o w] [dict get $o l] [sic::views::call $cmd $o $keys]]
    # The body is the n-well (at the supply) for a pfet, the substrate for an nfet.
    set use [expr {[dict get [sic::kit::device [dict get $o dev]] type] eq "p" ? "power" : "ground"}]
    return [sic::emit $cmd $name $plan $sp [list B $use]]
}

proc sic::pair_options {arglist} {
    set o [sic::mos_options sic::pair $arglist {format "pair_%s_w%s_l%s_nf%d_%s" [dict get $o dev] \
        [dict get $o w] [dict get $o l] [dict get $o nf] [dict get $o pattern]}]
    # each repeat of the pattern holds k fingers of each device: -nf a multiple of k
    set pat [dict get $o pattern]
    set k [regexp -all A [sic::pair_letters $pat]]
    set nf [dict get $o nf]
    if {$nf % $k} {
        set what [expr {$k == 2 ? "an even finger count" : "a finger count that is a multiple of $k"}]
        error "sic::pair: option -nf $nf: -pattern $pat needs $what ($k, [expr {2 * $k}], [expr {3 * $k}], ...)"
    }
    return $o
}

# sic::pair_letters PATTERN -> the letters of one repeat of the pattern (CC2: AABBBBAA).
proc sic::pair_letters {pattern} {
    return [expr {$pattern eq "CC2" ? "AABBBBAA" : $pattern}]
}

# sic::pair_plan OPTS -> the row plan (see sic::plan::mosrow) plus pins and model.
# Device A is routed below the row and device B above it, the source on both sides:
# the two halves of the routing are mirror images.
proc sic::pair_plan {o} {
    set d [sic::kit::device [dict get $o dev]]
    set pat [dict get $o pattern]
    set letters [sic::pair_letters $pat]
    if {[catch {sic::plan::sequence $letters \
            [dict create A [dict get $o nf] B [dict get $o nf]]} seq]} {
        if {$letters ne $pat} { set seq [string map [list $letters $pat] $seq] }
        error "sic::pair: option $seq (-nf [dict get $o nf])"
    }
    set plan [sic::plan::mosrow -dev $d -w [dict get $o w] -l [dict get $o l] \
        -seq $seq -dummies [dict get $o dummies] \
        -nets {A {drain DA gate GA} B {drain DB gate GB}} -source S -body B \
        -below {S DA GA} -above {S DB GB} -balance {DA DB}]
    dict set plan pins {DA DB GA GB S B}
    dict set plan model [dict get $d model]
    return $plan
}

proc sic::pair {args} {
    if {[sic::helpcall sic::pair $args]} return
    set o [sic::pair_options $args]
    sic::mos_emit sic::pair $o [sic::pair_plan $o] {dev w l nf pattern dummies name}
}

proc sic::mirror_options {arglist} {
    # -ratio first: the default name is built from it
    set i [lsearch -exact $arglist -ratio]
    if {$i >= 0 && $i % 2 == 0 && $i + 1 < [llength $arglist]} {
        set r [lindex $arglist [expr {$i + 1}]]
        set nb 24
        if {[catch {llength $r} n] || $n < 2 || $n > $nb} {
            error "sic::mirror: option -ratio must list the units of 2 to $nb branches (given: $r)"
        }
        foreach v $r {
            if {![regexp {^[1-9][0-9]*$} $v]} {
                error "sic::mirror: option -ratio must hold positive integer unit counts (given: $r)"
            }
        }
    }
    set o [sic::mos_options sic::mirror $arglist {format "mirror_%s_w%s_l%s_r%s%s%s_%s" [dict get $o dev] [dict get $o w] \
        [dict get $o l] [join [dict get $o ratio] _] \
        [expr {[dict get $o nf] == 2 ? "" : "_nf[dict get $o nf]"}] \
        [expr {[dict get $o rows] == 1 ? "" : "_rows[dict get $o rows]"}] [dict get $o pattern]}]
    set rows [dict get $o rows]
    if {$rows > 1 && [dict get $o pattern] ne "centroid"} {
        error "sic::mirror: option -rows $rows: -pattern [dict get $o pattern] draws one row; -rows 2 and more take -pattern centroid"
    }
    return $o
}

# sic::mirror_sides RATIO -> {below NETS above NETS}: the track order of each side,
# from the row outward: S, the paired drains, the other drains, G.
# Branches of equal unit count are paired in branch order; each pair has one drain
# below and one above, at the same place. When there is a pair, every other drain is
# on both sides, so that the two drains of a pair meet the same neighbours; with no
# pair, the drains alternate below and above. S and G are on both sides.
proc sic::mirror_sides {ratio} {
    set n [llength $ratio]
    set below {S}; set above {S}; set others {}
    set used {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i in $used} continue
        set mate -1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {$j ni $used && [lindex $ratio $j] == [lindex $ratio $i]} { set mate $j; break }
        }
        if {$mate < 0} {
            lappend others D$i
        } else {
            lappend below D$i; lappend above D$mate
            lappend used $i $mate
        }
    }
    if {[llength $used]} {
        lappend below {*}$others; lappend above {*}$others
    } else {
        foreach {b a} $others {
            lappend below $b
            if {$a ne ""} { lappend above $a }
        }
    }
    return [list below [concat $below G] above [concat $above G]]
}

# sic::mirror_plan OPTS -> the row plan plus pins and model.
proc sic::mirror_plan {o} {
    set d [sic::kit::device [dict get $o dev]]
    set r [dict get $o ratio]
    set letters [sic::plan::letters [llength $r]]
    set counts [dict create]
    set nets [dict create]
    set drains {}
    foreach k $letters v $r i [lsearch -all $r *] {
        dict set counts $k $v
        dict set nets $k [dict create drain D$i gate G]
        lappend drains D$i
    }
    if {[dict get $o rows] > 1} {
        set plan [sic::mirror_grid $o $d $counts $nets [sic::mirror_sides $r]]
        dict set plan pins [concat $drains G S B]
        dict set plan model [dict get $d model]
        return $plan
    }
    if {[catch {sic::plan::branches [dict get $o pattern] $counts [dict get $o nf]} seq opts]} {
        set ec [dict get $opts -errorcode]
        if {[lrange $ec 0 1] eq {SIC SPREAD}} {
            # name the branches by their drains (D0 the reference)
            lassign [lrange $ec 2 end] a b p
            set da [dict get $nets $a drain]; set db [dict get $nets $b drain]
            set seq "-pattern interdigit: branches $da and $db lie $p finger pitches apart, centroid to centroid (at most 1); use -pattern centroid"
        } elseif {[lrange $ec 0 1] eq {SIC ODD}} {
            # a branch of an odd finger count, named by its drain
            lassign [lrange $ec 2 end] k f n
            set seq "-pattern centroid: branch [dict get $nets $k drain] has $f finger[expr {$f == 1 ? "" : "s"}] ($n unit[expr {$n == 1 ? "" : "s"}] of -nf [dict get $o nf]); a mirror-symmetric row needs an even count (ratio x nf) in every branch"
        }
        error "sic::mirror: option $seq (-ratio {$r} -nf [dict get $o nf])"
    }
    set sides [sic::mirror_sides $r]
    set plan [sic::plan::mosrow -dev $d -w [dict get $o w] -l [dict get $o l] \
        -seq $seq -dummies [dict get $o dummies] -nets $nets -source S -body B \
        -below [dict get $sides below] -above [dict get $sides above]]
    if {[dict get $o pattern] eq "interdigit"} {
        # The drawn row: a diffusion break moves the fingers after it by a strip and
        # the break gap (0.79 um) beyond a shared strip, so the branches' centroids
        # are taken again at the fingers' x, over the finger pitch.
        set fingers [dict get $plan fingers]
        lassign [sic::plan::spread [lmap f $fingers {dict get $f letter}] \
            [lmap f $fingers {dict get $f x0}]] s a b
        set p [expr {$s / [dict get $plan pitch]}]
        if {$p > 1 + 1e-9} {
            set da [dict get $nets $a drain]; set db [dict get $nets $b drain]
            error "sic::mirror: option -pattern interdigit: branches $da and $db lie [format %.3g $p] finger pitches apart in the drawn row (diffusion breaks included), centroid to centroid (at most 1); use -pattern centroid (-ratio {$r} -nf [dict get $o nf])"
        }
    }
    dict set plan pins [concat $drains G S B]
    dict set plan model [dict get $d model]
    return $plan
}

# sic::mirror_grid OPTS DEV COUNTS NETS SIDES -> the plan of a mirror in -rows rows
# (sic::plan::grid, sic::plan::mosgrid); a count the array cannot place is an error
# naming -rows and the branch by its drain, or the unit count and the row counts that
# divide it.
proc sic::mirror_grid {o d counts nets sides} {
    set r [dict get $o ratio]
    set nf [dict get $o nf]
    set rows [dict get $o rows]
    if {[catch {sic::plan::grid $counts $nf $rows} seqs opts]} {
        set ec [dict get $opts -errorcode]
        if {[lrange $ec 0 1] eq {SIC ODD}} {
            lassign [lrange $ec 2 end] k f n
            error "sic::mirror: option -rows $rows -pattern centroid: branch [dict get $nets $k drain] has $f finger[expr {$f == 1 ? "" : "s"}] ($n unit[expr {$n == 1 ? "" : "s"}] of -nf $nf); a point-symmetric array needs an even count (ratio x nf) in every branch (-ratio {$r} -nf $nf)"
        } elseif {[lrange $ec 0 1] eq {SIC ROWS}} {
            set T [lindex $ec 3]
            set div {}
            for {set i 1} {$i <= $T} {incr i} { if {$T % $i == 0} { lappend div $i } }
            error "sic::mirror: option -rows $rows: the $T units of -ratio {$r} do not fill $rows rows of whole units; -rows must divide $T ([join [lrange $div 0 end-1] {, }][expr {[llength $div] > 1 ? " or " : ""}][lindex $div end])"
        }
        error "sic::mirror: option -rows $rows: $seqs"
    }
    return [sic::plan::mosgrid -dev $d -w [dict get $o w] -l [dict get $o l] -rows $seqs \
        -dummies [dict get $o dummies] -nets $nets -source S -body B \
        -below [dict get $sides below] -above [dict get $sides above] \
        -colw [list S [sic::mirror_srcw $rows]]]
}

# sic::mirror_srcw ROWS -> the width (um) of the metal1 column that joins the source tracks
# of an array of ROWS rows: 0.25 um a row, at least the kit's riser width. The source
# carries every unit's current; its column's drop is an offset that point symmetry
# cancels only in its linear part. Measured on the 6-bit array (-ratio {1 1 2 4 8 16 32}
# -rows 8, W 5 L 7, 1 uA a unit, bench mirror_rows, tt, rc): 0.49 % at 0.26 um, 0.079 %
# at 2 um, 0.069 % at 4 um (largest |I(Dk) / (ratio_k Iref) - 1|).
proc sic::mirror_srcw {rows} {
    set w [sic::kit::snap [expr {0.25 * $rows}]]
    set rw [dict get $sic::kit::rule riser_w]
    return [expr {$w < $rw ? $rw : $w}]
}

proc sic::mirror {args} {
    if {[sic::helpcall sic::mirror $args]} return
    set o [sic::mirror_options $args]
    # -rows 1 writes the call as before -rows was an option
    set keys [expr {[dict get $o rows] == 1 ? {dev w l ratio nf pattern dummies name}
        : {dev w l ratio nf pattern rows dummies name}}]
    sic::mos_emit sic::mirror $o [sic::mirror_plan $o] $keys
}

sic::command sic::outdir -synopsis "sic::outdir ?DIR?" \
    -draws "the folder the commands write into and read drawn cells from (the current folder at first); with DIR, sets it" \
    -pins {}

# sic::outdir ?DIR?: where the commands write; the current folder by default.
# `sic::outdir -help` prints its usage and leaves the folder as it is.
proc sic::outdir {args} {
    variable outdir
    if {[sic::helpcall sic::outdir $args]} return
    if {[llength $args] > 1} { error "sic::outdir: usage: sic::outdir ?DIR?" }
    if {[llength $args] == 1} { set outdir [lindex $args 0] }
    return $outdir
}
