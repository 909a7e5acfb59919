# sic::caparray: matched MIM capacitor units in a common-centroid grid.
#   sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}
#
# Every unit is one MIM plate of -unit WxL um: top plate on capm, contacted to metal4
# by a 0.6 um strip beside the middle, under the buses only (metal4 on a plate couples
# to its bottom plate outside the MIM device); bottom plate on metal3. The bottom plates of
# a row are one metal3 strip; the strips meet on a link at the right. Pin BOT.
# The grid has -rows rows (default 1 up to 8 units, else the divisor of the count
# nearest its square root) and fills the rectangle exactly. Placement is
# point-symmetric about the grid's centre: positions pair with their mirror image
# through the centre; the dummies (group D) take the outermost pairs, and the groups
# share the other pairs from the centre outwards in proportion to their counts. Each
# group needs an even count, but one group may take the centre cell of a grid with an
# odd count of cells.
# Wiring, alike for every unit: each row carries one metal5 bus per group across its
# plates; every unit's metal4 strip runs under all of them and meets its own group's
# bus through one via4. A bus over plates of its own group couples to nothing new.
# Dummy plates are tied to BOT by their strip, run on down to a via3 on a tongue of
# the bottom plate. Buses of several rows meet on a metal4 spine per group at the
# left. Pins, in order: one top plate per group, then BOT.

namespace eval sic {}

namespace eval sic::kit {
    variable mim [dict create \
        cap_mim_m3_1 [dict create model sky130_fd_pr__cap_mim_m3_1 bottom metal3 top metal4 \
            cap mimcap contact mimcapcontact via via3 wmin 3.2 wmax 30.0] \
    ]
}

sic::command sic::caparray -synopsis "sic::caparray -dev DEVICE -unit WxL -groups {NAME COUNT ...} ?-option value ...?" \
    -draws "matched MIM capacitor units in a point-symmetric grid, one bus per group on each row" \
    -pins "one top plate per group (in -groups order, D left out), then BOT" \
    -spec [list \
        [list dev {} required "[join [dict keys $sic::kit::mim] {, }]"] \
        [list unit {} required "WxL of one unit, um: each side [dict get $sic::kit::mim cap_mim_m3_1 wmin] to [dict get $sic::kit::mim cap_mim_m3_1 wmax], on the 0.005 um grid"] \
        {groups {} required "group names and unit counts, {C 4 D 2}; D is the dummies (an even count, the outermost places)"} \
        {rows {} any "rows of the grid, a divisor of the unit count" "1 up to 8 units, else the divisor nearest the square root"} \
        {pattern centroid {oneof centroid} "centroid: every group point-symmetric about the grid's centre"} \
        {name {} any "cell name: letters, digits and _; default caparray_DEV_WxL_GROUPS_rROWS, a decimal point written p" "from every drawing parameter"} \
    ]

proc sic::caparray_options {arglist} {
    set o [sic::options sic::caparray [sic::spec sic::caparray] $arglist]
    set dev [dict get $o dev]
    if {![dict exists $sic::kit::mim $dev]} {
        error "sic::caparray: option -dev $dev is not a MIM capacitor drawn by sicmatch (known: [join [dict keys $sic::kit::mim] {, }])"
    }
    set d [dict get $sic::kit::mim $dev]
    set u [dict get $o unit]
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $u -> W L] || ![sic::kit::isnum $W] || ![sic::kit::isnum $L]} {
        error "sic::caparray: option -unit must read WxL in um (given: $u)"
    }
    foreach v [list $W $L] {
        if {$v < [dict get $d wmin] || $v > [dict get $d wmax] || ![sic::kit::ongrid $v]} {
            error "sic::caparray: option -unit $u: each side from [dict get $d wmin] to [dict get $d wmax] um on the $sic::kit::grid um grid"
        }
    }
    dict set o W $W
    dict set o L $L
    set g [dict get $o groups]
    if {[catch {dict size $g}] || [llength $g] == 0} {
        error "sic::caparray: option -groups must list names and unit counts (given: $g)"
    }
    set total 0
    set seen {}
    foreach {k n} $g {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $k] || $k in $seen || $k eq "BOT"} {
            error "sic::caparray: option -groups: bad or repeated group name $k (given: $g)"
        }
        lappend seen $k
        if {![regexp {^[1-9][0-9]*$} $n]} {
            error "sic::caparray: option -groups: group $k needs a positive unit count (given: $g)"
        }
        incr total $n
    }
    if {![llength [lsearch -all -inline -not -exact $seen D]]} {
        error "sic::caparray: option -groups holds no group but dummies (given: $g)"
    }
    if {[dict exists $g D] && [dict get $g D] % 2} {
        error "sic::caparray: option -groups: D [dict get $g D] dummies cannot take whole mirror pairs (given: $g)"
    }
    set r [dict get $o rows]
    if {$r eq ""} {
        if {$total <= 8} {
            set r 1
        } else {
            set r 1
            for {set k 1} {$k * $k <= $total} {incr k} { if {$total % $k == 0} { set r $k } }
        }
    }
    if {![regexp {^[1-9][0-9]*$} $r] || $total % $r} {
        error "sic::caparray: option -rows $r does not divide the $total units (given: -groups $g)"
    }
    dict set o rows $r
    if {[dict get $o name] eq ""} {
        # every parameter that changes the drawing is in the name
        dict set o name [string map {. p} "caparray_${dev}_${W}x${L}_[join $g _]_r$r"]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o name]]} {
        error "sic::caparray: option -name must be a cell name of letters, digits and _ (given: [dict get $o name])"
    }
    return $o
}

# sic::plan::centrogrid ROWS COLS COUNTS -> list of letters, row-major, point-symmetric.
proc sic::plan::centrogrid {rows cols counts} {
    set rc [expr {($rows - 1) / 2.0}]; set cc [expr {($cols - 1) / 2.0}]
    set pairs {}
    set centre {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set p [expr {$r * $cols + $c}]
            set q [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            if {$p == $q} { set centre $p; continue }
            if {$p < $q} {
                # ring index: 0 on the outer edge, growing inwards
                set ring [expr {min($r, $rows - 1 - $r, $c, $cols - 1 - $c)}]
                lappend pairs [list $p $q [expr {-$ring}] [expr {hypot($r - $rc, $c - $cc)}]]
            }
        }
    }
    # outermost first (ring index, then radius), ties in row-major order
    set out [lsort -real -decreasing -index 3 [lsort -real -decreasing -index 2 $pairs]]
    set out [lsort -real -decreasing -index 2 $out]
    set cells [lrepeat [expr {$rows * $cols}] ""]
    set nd [expr {[dict exists $counts D] ? [dict get $counts D] : 0}]
    set active [dict remove $counts D]
    set odd {}
    dict for {k n} $counts { if {$n % 2} { lappend odd $k } }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $centre eq "")} {
        error "-groups: odd counts ([join $odd {, }]) that no point-symmetric grid of $rows x $cols places"
    }
    if {[llength $odd] == 1} {
        lset cells $centre [lindex $odd 0]
        dict incr counts [lindex $odd 0] -1
        if {[lindex $odd 0] ne "D"} { dict incr active [lindex $odd 0] -1 }
        set nd [expr {[dict exists $counts D] ? [dict get $counts D] : 0}]
    }
    set i 0
    for {} {$i < $nd / 2} {incr i} {
        lassign [lindex $out $i] p q
        lset cells $p D; lset cells $q D
    }
    set inner [lreverse [lrange $out $i end]]
    set half [dict map {k n} $active {expr {$n / 2}}]
    set half [dict filter $half script {k n} {expr {$n > 0}}]
    set order [sic::plan::interleave $half]
    foreach pr $inner k $order {
        lassign $pr p q
        lset cells $p $k; lset cells $q $k
    }
    return $cells
}

# sic::caparray_plan OPTS -> plan: shapes, labels, pins, units, cells.
proc sic::caparray_plan {o} {
    set d [dict get $sic::kit::mim [dict get $o dev]]
    set W [dict get $o W]; set L [dict get $o L]
    set g [dict get $o groups]
    set total 0
    dict for {k n} $g { incr total $n }
    set rows [dict get $o rows]
    set cols [expr {$total / $rows}]
    if {[catch {sic::plan::centrogrid $rows $cols $g} cells]} {
        error "sic::caparray: option $cells (given: $g)"
    }
    set groups [lsearch -all -inline -not -exact [dict keys $g] D]
    set ng [llength $groups]

    set colsp 1.2                    ;# between plates of one row
    set rowgap 2.5                   ;# between rows (the dummies' ties to BOT)
    set busw 1.6; set buspitch 3.2   ;# metal5 buses, one per group, across each row
    set cw [expr {min($W - 0.4, 0.6)}]              ;# top contact strip width
    set span [expr {max($L, $ng * $buspitch - ($buspitch - $busw))}]
    set pitchx [expr {$W + $colsp}]
    set pitchy [expr {$span + $rowgap}]
    set shapes {}
    set labels {}
    set units {}
    # bus centres over a row, relative to the row's plate centre line
    set busy {}
    for {set bi 0} {$bi < $ng} {incr bi} {
        lappend busy [expr {($bi - ($ng - 1) / 2.0) * $buspitch}]
    }
    set xl [expr {$cols * $pitchx - $colsp + 1.2}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitchy + ($span - $L) / 2.0}]
        set yc [expr {$y + $L / 2.0}]
        # the strip of metal4 on each top plate reaches every bus of the row
        # (it spans the buses only: metal4 on the plate is parasitic to the bottom plate)
        set sy0 [expr {$yc + [lindex $busy 0] - 0.65}]
        set sy1 [expr {$yc + [lindex $busy end] + 0.65}]
        for {set c 0} {$c < $cols} {incr c} {
            set k [lindex $cells [expr {$r * $cols + $c}]]
            set x [expr {$c * $pitchx}]
            set sx [expr {$x + $W / 2.0}]
            sic::plan::R [dict get $d cap] $x $y [expr {$x + $W}] [expr {$y + $L}]
            # the top plate is contacted along a strip down its middle: little metal4
            # lies on the plate, so little of it couples to the bottom plate
            # the contact sits beside the via4 landings, never under one (a via4 drawn
            # over the plate's contact would replace it)
            set cy0 [expr {max($y + 0.2, $sy0 + 0.05)}]
            set cy1 [expr {min($y + $L - 0.2, $sy1 - 0.05)}]
            sic::plan::R [dict get $d contact] [expr {$sx + 0.75}] $cy0 [expr {$sx + 0.75 + $cw}] $cy1
            sic::plan::R metal4 [expr {$sx - $cw / 2 - 0.005}] $sy0 [expr {$sx + 0.755 + $cw}] $sy1
            if {$k eq "D"} {
                # dummy: its strip runs on down to a via3 on a tongue of the bottom plate
                sic::plan::R metal4 [expr {$sx - $cw / 2 - 0.005}] [expr {$y - 1.9}] [expr {$sx + $cw / 2 + 0.005}] $sy1
                sic::plan::R metal4 [expr {$sx - 0.4}] [expr {$y - 1.9}] [expr {$sx + 0.4}] [expr {$y - 1.0}]
                sic::plan::R metal3 [expr {$sx - 1.0}] [expr {$y - 2.0}] [expr {$sx + 1.0}] [expr {$y - 0.5}]
                sic::plan::R via3 [expr {$sx - 0.2}] [expr {$y - 1.7}] [expr {$sx + 0.2}] [expr {$y - 1.3}]
                lappend units [list D BOT BOT]
            } else {
                set by [expr {$yc + [lindex $busy [lsearch -exact $groups $k]]}]
                sic::plan::R metal4 [expr {$sx - 0.65}] [expr {$by - 0.65}] [expr {$sx + 0.65}] [expr {$by + 0.65}]
                sic::plan::R via4 [expr {$sx - 0.59}] [expr {$by - 0.59}] [expr {$sx + 0.59}] [expr {$by + 0.59}]
                lappend units [list $k $k BOT]
            }
        }
        # the row's bottom plate strip, out to the link at the right
        sic::plan::R [dict get $d bottom] -0.5 [expr {$y - 0.5}] [expr {$xl + 2.0}] [expr {$y + $L + 0.5}]
    }
    set xmax [expr {$cols * $pitchx - $colsp}]
    # buses: over the plates of each row, across the units of their group; with several
    # rows, out to a metal4 spine per group at the left
    set spinew 2.0; set spinepitch 3.6
    set xspine [dict create]
    set i 0
    foreach k $groups {
        dict set xspine $k [expr {-2.0 - $i * $spinepitch - $spinew / 2.0}]
        incr i
    }
    set labelled [dict create]
    set ybus [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$r * $pitchy + $span / 2.0}]
        set bi 0
        foreach k $groups {
            set by [expr {$yc + [lindex $busy $bi]}]
            dict lappend ybus $k $by
            set sxk [dict get $xspine $k]
            set xs {}
            for {set c 0} {$c < $cols} {incr c} {
                if {[lindex $cells [expr {$r * $cols + $c}]] eq $k} {
                    lappend xs [expr {$c * $pitchx + $W / 2.0}]
                }
            }
            if {[llength $xs] || $rows > 1} {
                set bx0 [expr {$rows > 1 ? $sxk - $spinew / 2 : [tcl::mathfunc::min {*}$xs] - 0.8}]
                set bx1 [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.8 : $sxk + $spinew / 2 + 0.6}]
                sic::plan::R metal5 $bx0 [expr {$by - $busw / 2}] $bx1 [expr {$by + $busw / 2}]
                if {$rows > 1} {
                    sic::plan::R metal4 [expr {$sxk - 0.65}] [expr {$by - 0.65}] [expr {$sxk + 0.65}] [expr {$by + 0.65}]
                    sic::plan::R via4 [expr {$sxk - 0.59}] [expr {$by - 0.59}] [expr {$sxk + 0.59}] [expr {$by + 0.59}]
                }
                if {![dict exists $labelled $k]} {
                    dict set labelled $k 1
                    lappend labels [list metal5 [sic::kit::snap $bx0] [sic::kit::snap [expr {$by - $busw / 2}]] \
                        [sic::kit::snap [expr {$bx0 + 1.0}]] [sic::kit::snap [expr {$by + $busw / 2}]] $k]
                }
            }
            incr bi
        }
    }
    if {$rows > 1} {
        foreach k $groups {
            set sxk [dict get $xspine $k]
            set ys [dict get $ybus $k]
            sic::plan::R metal4 [expr {$sxk - $spinew / 2}] [expr {[lindex $ys 0] - 0.8}] \
                [expr {$sxk + $spinew / 2}] [expr {[lindex $ys end] + 0.8}]
        }
    }
    # the link that joins the rows' bottom plate strips; pin BOT at the lower left
    set y0 [expr {($span - $L) / 2.0 - 0.5}]
    sic::plan::R [dict get $d bottom] $xl $y0 [expr {$xl + 2.0}] [expr {($rows - 1) * $pitchy + $y0 + $L + 1.0}]
    lappend labels [list metal3 -0.500 [sic::kit::snap $y0] 0.000 [sic::kit::snap [expr {$y0 + 0.5}]] BOT]
    return [dict create shapes $shapes labels $labels pins [concat $groups BOT] units $units \
        cells $cells rows $rows cols $cols model [dict get $d model] W $W L $L]
}

proc sic::caparray {args} {
    if {[sic::helpcall sic::caparray $args]} return
    set o [sic::caparray_options $args]
    set plan [sic::caparray_plan $o]
    set name [dict get $o name]
    set lines {}
    set i 0
    foreach u [dict get $plan units] {
        lassign $u grp top bot
        lappend lines "XC${grp}_$i $top $bot [dict get $plan model] W=[dict get $plan W] L=[dict get $plan L] m=1"
        incr i
    }
    set call [sic::views::call sic::caparray $o {dev unit groups rows pattern name}]
    return [sic::emit sic::caparray $name $plan [sic::views::subckt $name [dict get $plan pins] $call $lines] {}]
}
