# sic::resarray: matched poly resistor units in one row, joined into groups.
#   sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit
#
# Every unit is one res_high_po body of the device's width and extracted length -l
# (um; at least 0.51, so that the drawn body is 0.35 um; default one square, w + 0.16)
# between two contact heads, standing vertically; units sit side by
# side 0.48 um apart. -groups names each group and its unit count; they add up to
# -units. The group D is the dummies: half at each row end, both heads on -dummy_net.
# -connect {G series|parallel|Ns ...} joins a group's units (default series):
#   series    one chain in row order, links alternately over the top and the bottom;
#   parallel  every top head on one track, every bottom head on another;
#   Ns        strings of N units in series, the strings in parallel.
# Patterns: interdigit (units spread in proportion or mirrored, every two groups'
# centroids within one unit pitch, else an error), centroid (mirror-symmetric row;
# every group an even count).
# Each link is a metal2 track above or below the row, reached from the heads by
# metal1 stubs; tracks share a row where their spans do not meet. G_A tracks reach the
# left edge, G_B tracks the right edge. The wiring is matched (sic::resarray_plan): every
# unit carries the same wiring in series with it, so a ratio of groups is a ratio of
# unit counts. A p-tap ring (pin SUB) closes the cell. Pins, in order: G_A G_B of each
# group (the chain's two ends), SUB, then -dummy_net when it is not SUB.

namespace eval sic {}

namespace eval sic::kit {
    # Poly resistor units (Magic types ppolyres body, xpolycontact heads).
    variable res [dict create \
        res_high_po_0p35 [dict create model sky130_fd_pr__res_high_po_0p35 w 0.35 lmin 0.51] \
        res_high_po_0p69 [dict create model sky130_fd_pr__res_high_po_0p69 w 0.69 lmin 0.51] \
        res_high_po_1p41 [dict create model sky130_fd_pr__res_high_po_1p41 w 1.41 lmin 0.51] \
        res_high_po_2p85 [dict create model sky130_fd_pr__res_high_po_2p85 w 2.85 lmin 0.51] \
        res_high_po_5p73 [dict create model sky130_fd_pr__res_high_po_5p73 w 5.73 lmin 0.51] \
    ]
}

# The wiring of every head (see sic::resarray_plan, matched wiring), um: the width of a
# link track and of a head's junction; a pin track's width per string it joins; the gap
# between two rows of tracks.
namespace eval sic::resarray {
    variable trackw 1.0
    variable busw 1.6
    variable tgap 0.4
}

# sic::resarray::stubw W -> the width of the metal1 stub from a head of a unit W um wide
# to its track: the head's metal1 (W - 0.1), at least 0.32 um (a via1 area and its
# enclosure).
proc sic::resarray::stubw {w} {
    return [expr {[sic::kit::snap [expr {max(0.32, $w - 0.1)}]] + 0.0}]
}

# Sheet resistances (ohm/sq) of Magic's extraction of sky130A (sky130A.tech, extract
# section, typical): metal1 (the stubs) and metal2 (the tracks) 0.125.
namespace eval sic::resarray {
    variable rsh_m1 0.125
    variable rsh_track 0.125
}

# sic::resarray::stub_ohm K WS -> K times the resistance of one um of metal1 stub WS um wide.
proc sic::resarray::stub_ohm {k ws} {
    return [expr {$k * $sic::resarray::rsh_m1 / $ws}]
}

# sic::resarray::track_ohm LEN W -> the resistance of LEN um of track W um wide.
proc sic::resarray::track_ohm {len w} {
    return [expr {$sic::resarray::rsh_track * $len / $w}]
}

# sic::resarray::bus_ohm XS PIN XLEFT XRIGHT W -> the resistance that a pin track W um
# wide adds to its group when it joins the strings whose ends lie at XS (sorted), with
# equal currents: an A track reaches the left edge XLEFT, a B track the right edge XRIGHT.
# A segment that carries the fraction f of the group's current counts f^2 of its length.
proc sic::resarray::bus_ohm {xs pin xleft xright w} {
    set m [llength $xs]
    set len 0.0
    if {$pin eq "A"} {
        set len [expr {[lindex $xs 0] - $xleft}]
        for {set j 1} {$j < $m} {incr j} {
            set f [expr {double($m - $j) / $m}]
            set len [expr {$len + $f * $f * ([lindex $xs $j] - [lindex $xs $j-1])}]
        }
    } else {
        set len [expr {$xright - [lindex $xs end]}]
        for {set j 1} {$j < $m} {incr j} {
            set f [expr {double($j) / $m}]
            set len [expr {$len + $f * $f * ([lindex $xs $j] - [lindex $xs $j-1])}]
        }
    }
    return [track_ohm $len $w]
}

# sic::resarray::offsets ROWS ORDER GAP -> dict side -> for each row (by index) its
# distance from the row of heads: the widths of the rows placed nearer, each with GAP.
# ROWS: dict side -> row widths; ORDER: dict side -> the row indices, nearest first.
proc sic::resarray::offsets {rows order gap} {
    set off [dict create]
    foreach side {top bot} {
        set widths [dict get $rows $side]
        set want {}
        for {set i 0} {$i < [llength $widths]} {incr i} { lappend want $i }
        if {[catch {lsort -integer [dict get $order $side]} got] || $got ne $want} {
            error "sic::resarray::offsets: the $side order [dict get $order $side] is not an order of [llength $widths] rows"
        }
        set l [lrepeat [llength $widths] 0.0]
        set o 0.0
        foreach r [dict get $order $side] {
            lset l $r $o
            set o [expr {$o + [lindex $widths $r] + $gap}]
        }
        dict set off $side $l
    }
    return $off
}

# sic::resarray::wiring ROWS ORDER HEADS FIXED COEF GAP -> dict group -> the wiring per
# unit that moves with the rows' order and the tracks: COEF times the mean distance of
# the group's heads from their rows (COEF = two stubs' ohm per um), plus FIXED (the
# group's link and bus tracks per unit). HEADS: {group side row} for every head.
proc sic::resarray::wiring {rows order heads fixed coef gap} {
    set off [offsets $rows $order $gap]
    set sum [dict create]; set cnt [dict create]
    foreach h $heads {
        lassign $h g side r
        if {![dict exists $fixed $g]} {
            error "sic::resarray::wiring: a head of group $g, which FIXED does not name"
        }
        dict incr cnt $g
        dict set sum $g [expr {([dict exists $sum $g] ? [dict get $sum $g] : 0.0) + [lindex [dict get $off $side] $r]}]
    }
    set out [dict create]
    dict for {g f} $fixed {
        set mean [expr {[dict exists $cnt $g] ? [dict get $sum $g] / [dict get $cnt $g] : 0.0}]
        dict set out $g [expr {$coef * $mean + $f}]
    }
    return $out
}

# sic::resarray::spread ... -> the largest difference of two groups' wiring per unit
# (sic::resarray::wiring), ohm.
proc sic::resarray::spread {rows order heads fixed coef gap} {
    set v [dict values [wiring $rows $order $heads $fixed $coef $gap]]
    if {[llength $v] < 2} { return 0.0 }
    return [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
}

# sic::resarray::depths WIRING PINFRAC ROOM COEF -> dict group -> how deep (um, on the
# 0.005 um grid) its pin junctions go into their tracks: enough to bring the group's
# wiring per unit (WIRING) up to the largest, each head of the fraction PINFRAC of its
# heads gaining COEF/2 ohm per um, never past ROOM um.
proc sic::resarray::depths {wiring pinfrac room coef} {
    set top [tcl::mathfunc::max {*}[dict values $wiring]]
    set out [dict create]
    dict for {g w} $wiring {
        set e [expr {($top - $w) / ($coef * [dict get $pinfrac $g])}]
        set e [expr {min($e, [dict get $room $g])}]
        dict set out $g [expr {max(0.0, floor($e / 0.005) * 0.005)}]
    }
    return $out
}

# sic::resarray::residual ROWS ORDER HEADS FIXED COEF GAP PINFRAC ROOM -> the spread of
# the groups' wiring per unit once each group's pin junctions take their depth
# (sic::resarray::depths) within ROOM; with PINFRAC empty, the spread of the order alone.
proc sic::resarray::residual {rows order heads fixed coef gap pinfrac room} {
    set w [wiring $rows $order $heads $fixed $coef $gap]
    if {[dict size $pinfrac]} {
        dict for {g e} [depths $w $pinfrac $room $coef] {
            dict set w $g [expr {[dict get $w $g] + $coef * [dict get $pinfrac $g] * $e}]
        }
    }
    set v [dict values $w]
    if {[llength $v] < 2} { return 0.0 }
    return [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
}

# sic::resarray::permutations LIST -> every order of LIST, LIST itself first.
proc sic::resarray::permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        set rest [lreplace $l $i $i]
        foreach p [permutations $rest] { lappend out [linsert $p 0 [lindex $l $i]] }
    }
    return $out
}

# sic::resarray::order ROWS HEADS FIXED COEF GAP ?PINFRAC ROOM? -> dict side -> row
# indices, nearest first: the order that makes the groups' wiring per unit
# (sic::resarray::wiring) least apart, after the pin junctions' depths when PINFRAC and
# ROOM are given (sic::resarray::residual). Each side in turn takes its best order with the other side held, three rounds;
# a side of up to 6 rows tries every order, a longer one swaps pairs while that helps.
# Ties keep the earlier order, so the result is the same on every run.
proc sic::resarray::order {rows heads fixed coef gap {pinfrac {}} {room {}}} {
    set order [dict create]
    foreach side {top bot} {
        set n [llength [dict get $rows $side]]
        set l {}
        for {set i 0} {$i < $n} {incr i} { lappend l $i }
        dict set order $side $l
    }
    set best [residual $rows $order $heads $fixed $coef $gap $pinfrac $room]
    for {set round 0} {$round < 3} {incr round} {
        set before $best
        foreach side {top bot} {
            set cur [dict get $order $side]
            if {[llength $cur] <= 6} {
                foreach p [permutations $cur] {
                    set try [dict replace $order $side $p]
                    set s [residual $rows $try $heads $fixed $coef $gap $pinfrac $room]
                    if {$s < $best - 1e-9} { set best $s; set order $try }
                }
            } else {
                set better 1
                while {$better} {
                    set better 0
                    set cur [dict get $order $side]
                    for {set i 0} {$i < [llength $cur]} {incr i} {
                        for {set j [expr {$i + 1}]} {$j < [llength $cur]} {incr j} {
                            set p [lreplace [lreplace $cur $i $i [lindex $cur $j]] $j $j [lindex $cur $i]]
                            set try [dict replace $order $side $p]
                            set s [residual $rows $try $heads $fixed $coef $gap $pinfrac $room]
                            if {$s < $best - 1e-9} { set best $s; set order $try; set cur $p; set better 1 }
                        }
                    }
                }
            }
        }
        if {$best >= $before - 1e-9} break
    }
    return $order
}

sic::command sic::resarray -synopsis "sic::resarray -dev DEVICE -groups {NAME COUNT ...} ?-option value ...?" \
    -draws "matched poly resistor units in one row, joined into groups by matched wiring, in a p-tap ring" \
    -pins "G_A G_B of each group (its two ends), SUB, then -dummy_net when it is not SUB" \
    -spec [list \
        [list dev {} required "[join [dict keys $sic::kit::res] {, }]"] \
        {units {} any "unit count; equal to the sum of -groups" "the sum of -groups"} \
        {groups {} required "group names and unit counts, {R1 2 R2 20 D 2}; D is the dummies (an even count, half at each row end)"} \
        {l {} any "extracted unit length, um: at least 0.51, on the 0.005 um grid; default one square, the unit's width + 0.16" "one square (w + 0.16, at least 0.51)"} \
        {pattern interdigit {oneof interdigit centroid} "interdigit (every two groups' centroids within one unit pitch, else an error) or centroid (mirror-symmetric row; every group an even count)"} \
        {connect {} any "{GROUP series|parallel|Ns ...}: series (one chain), parallel, or Ns (strings of N units in series, in parallel)" "every group series"} \
        {dummy_net SUB any "the net of both heads of every dummy unit (only SUB is drawn)"} \
        {name {} any "cell name: letters, digits and _; default resarray_DEV_GROUPS_lL_PATTERN(_cCONNECT), a decimal point written p" "from every drawing parameter"} \
    ]

proc sic::resarray_options {arglist} {
    set o [sic::options sic::resarray [sic::spec sic::resarray] $arglist]
    set u [dict get $o units]
    if {$u ne "" && ![regexp {^[1-9][0-9]*$} $u]} {
        error "sic::resarray: option -units must be a positive integer (given: $u)"
    }
    set dev [dict get $o dev]
    if {![dict exists $sic::kit::res $dev]} {
        error "sic::resarray: option -dev $dev is not a resistor of sky130A (known: [join [dict keys $sic::kit::res] {, }])"
    }
    set d [dict get $sic::kit::res $dev]
    # default: one square of body (Magic extracts the ppolyres plus 0.16 um)
    if {[dict get $o l] eq ""} {
        dict set o l [expr {[sic::kit::snap [expr {max([dict get $d lmin], [dict get $d w] + 0.16)}]] + 0.0}]
    }
    set l [dict get $o l]
    if {![sic::kit::isnum $l] || $l < [dict get $d lmin] || ![sic::kit::ongrid $l]} {
        error "sic::resarray: option -l must be a length of at least [dict get $d lmin] um on the $sic::kit::grid um grid (given: $l)"
    }
    set g [dict get $o groups]
    if {[catch {dict size $g}] || [llength $g] == 0} {
        error "sic::resarray: option -groups must list names and unit counts (given: $g)"
    }
    set total 0
    set seen {}
    foreach {k n} $g {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $k] || $k in $seen} {
            error "sic::resarray: option -groups: bad or repeated group name $k (given: $g)"
        }
        lappend seen $k
        if {![regexp {^[1-9][0-9]*$} $n]} {
            error "sic::resarray: option -groups: group $k needs a positive unit count (given: $g)"
        }
        incr total $n
    }
    if {[llength [lsearch -all -inline -not -exact $seen D]] == 0} {
        error "sic::resarray: option -groups holds no group but dummies (given: $g)"
    }
    if {[dict get $o units] eq ""} { dict set o units $total }
    if {$total != [dict get $o units]} {
        error "sic::resarray: option -groups adds up to $total units, not -units [dict get $o units] (given: $g)"
    }
    if {[dict exists $g D] && [dict get $g D] % 2} {
        error "sic::resarray: option -groups: D [dict get $g D] dummies cannot split evenly between the row ends (given: $g)"
    }
    set c [dict get $o connect]
    if {[catch {dict size $c}]} {
        error "sic::resarray: option -connect must pair group names with series, parallel or Ns (given: $c)"
    }
    set named {}
    foreach {k how} $c {
        if {$k in $named} {
            error "sic::resarray: option -connect names group $k twice (given: $c)"
        }
        lappend named $k
        if {![dict exists $g $k] || $k eq "D"} {
            error "sic::resarray: option -connect names no group $k (given: $c)"
        }
        set n [dict get $g $k]
        if {$how eq "series" || $how eq "parallel"} continue
        if {![regexp {^([1-9][0-9]*)s$} $how -> per] || $n % $per} {
            error "sic::resarray: option -connect $k $how: not series, parallel or Ns with N dividing $n units"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o dummy_net]]} {
        error "sic::resarray: option -dummy_net must be a net name (given: [dict get $o dummy_net])"
    }
    if {[dict get $o name] eq ""} {
        # every parameter that changes the drawing is in the name
        set nm "resarray_[dict get $o dev]_[join $g _]_l[dict get $o l]_[dict get $o pattern]"
        if {[llength $c]} { append nm "_c[join $c _]" }
        dict set o name [string map {. p} $nm]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $o name]]} {
        error "sic::resarray: option -name must be a cell name of letters, digits and _ (given: [dict get $o name])"
    }
    return $o
}

# sic::plan::tracks SPANS -> for each span {x0 x1} (in order) a track number; spans on
# one track stay GAP apart. Greedy by left end.
proc sic::plan::tracks {spans gap} {
    set order [lsort -real -index 3 [lmap s $spans i [lsearch -all $spans *] {
        list $i [lindex $s 0] [lindex $s 1] [expr {min([lindex $s 0], [lindex $s 1])}]}]]
    set ends {}
    set out [lrepeat [llength $spans] 0]
    foreach e $order {
        lassign $e i a b
        set x0 [expr {min($a, $b)}]; set x1 [expr {max($a, $b)}]
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $gap > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        lset out $i $t
    }
    return $out
}

# sic::resarray_plan OPTS -> plan: shapes, labels, pins, units (for the netlist), wiring
# (dict group -> the modelled wiring per unit that differs between groups, ohm).
proc sic::resarray_plan {o} {
    set d [dict get $sic::kit::res [dict get $o dev]]
    set w [dict get $d w]
    set L [dict get $o l]
    set g [dict get $o groups]
    set active [dict remove $g D]
    set nd [expr {[dict exists $g D] ? [dict get $g D] : 0}]
    if {[catch {
        if {[dict get $o pattern] eq "centroid"} {
            set core [sic::plan::branches centroid $active 1]
        } else {
            set core [sic::plan::branches interdigit $active 1]
        }
    } err opts]} {
        set ec [dict get $opts -errorcode]
        if {[lrange $ec 0 1] eq {SIC SPREAD}} {
            lassign [lrange $ec 2 end] a b p
            set err "-pattern interdigit: groups $a and $b lie $p unit pitches apart, centroid to centroid (at most 1); use -pattern centroid"
        } elseif {[regexp {branch (\S+) has (\d+)} $err -> grp n]} {
            set err "-pattern centroid: group $grp has $n units; a mirror-symmetric row needs an even count of each group"
        }
        error "sic::resarray: option $err (-groups $g)"
    }
    set seq [concat [lrepeat [expr {$nd / 2}] D] $core [lrepeat [expr {$nd / 2}] D]]

    set sp 0.48; set head 2.16; set stub 0.32
    set pitch [expr {$w + $sp}]
    set Ltop [expr {$L - 0.16}]
    set shapes {}
    set labels {}
    set netlabels {}
    set cx {}
    set k 0
    foreach u $seq {
        set x [expr {$k * $pitch + $w / 2.0}]
        lappend cx $x
        set x0 [expr {$x - $w / 2.0}]; set x1 [expr {$x + $w / 2.0}]
        # Magic extracts a body 0.16 um longer than its ppolyres (0.08 um of each head):
        # the body is drawn -l - 0.16 so that the extracted length is -l.
        set Lb [expr {$L - 0.16}]
        sic::plan::R ppolyres $x0 0 $x1 $Lb
        sic::plan::R xpolycontact $x0 [expr {-$head}] $x1 0
        sic::plan::R xpolycontact $x0 $Lb $x1 [expr {$Lb + $head}]
        foreach {y0 y1} [list [expr {-$head}] 0 $Lb [expr {$Lb + $head}]] {
            sic::plan::R viali [expr {$x0 + 0.08}] [expr {$y0 + 0.085}] [expr {$x1 - 0.08}] [expr {$y1 - 0.085}]
            sic::plan::R metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.025}] [expr {$x1 - 0.05}] [expr {$y1 - 0.025}]
        }
        incr k
    }
    set xmax [expr {[llength $seq] * $pitch - $sp}]

    # Links: each a set of heads {unit side} joined on one track on that side; group
    # ends also reach the left edge for their pin.
    set links {}
    set pins {}
    set units {}
    set strings [dict create]
    set nodes [dict create]
    foreach grp [dict keys $active] {
        set idx [lsearch -all -exact $seq $grp]
        set how [expr {[dict exists [dict get $o connect] $grp] ? [dict get [dict get $o connect] $grp] : "series"}]
        switch -- $how {
            series   { set per [llength $idx] }
            parallel { set per 1 }
            default  { set per [string range $how 0 end-1] }
        }
        set starts {}; set ends {}
        for {set s 0} {$s < [llength $idx]} {incr s $per} {
            set str [lrange $idx $s [expr {$s + $per - 1}]]
            lappend starts [list [lindex $str 0] bot]
            for {set i 0} {$i < [llength $str] - 1} {incr i} {
                set side [expr {$i % 2 ? "bot" : "top"}]
                set net "${grp}_n[expr {$s + $i}]"
                lappend links [dict create net $net side $side grp $grp \
                    heads [list [list [lindex $str $i] $side] [list [lindex $str [expr {$i + 1}]] $side]] pin 0]
            }
            lappend ends [list [lindex $str end] [expr {[llength $str] % 2 ? "top" : "bot"}]]
        }
        lappend links [dict create net ${grp}_A side bot grp $grp heads $starts pin A]
        set eside [lindex $ends 0 1]
        lappend links [dict create net ${grp}_B side $eside grp $grp heads $ends pin B]
        dict set strings $grp [list [expr {[llength $idx] / $per}] $per]
        lappend pins ${grp}_A ${grp}_B
    }
    # the net of every head, for the netlist
    foreach lk $links {
        foreach h [dict get $lk heads] { dict set nodes $h [dict get $lk net] }
    }
    set dn [dict get $o dummy_net]
    lappend pins SUB
    if {$dn ne "SUB"} {
        set dh {}
        foreach i [lsearch -all -exact $seq D] { lappend dh [list $i top] [list $i bot] }
        lappend links [dict create net $dn side both heads $dh pin D]
        lappend pins $dn
    }

    # Matched wiring: every unit carries the same wiring in series with it, so that a
    # ratio of groups stays a ratio of unit counts.
    # - Every head meets its track through the same stack: the head's metal1 continued
    #   as a stub ws wide, one via1 area (ws x trackw, less 0.03 um a side) at the track.
    # - Tracks are metal2. A link is trackw wide. A pin track that joins M strings in
    #   parallel carries their current: M x busw wide. G_A ends at the left edge, G_B at
    #   the right edge, so the strings of a group see the same bus length between the
    #   two pins.
    # - What still differs between heads is the stub's length (the rows between the
    #   head and its track) and the tracks' resistance (link spans, buses). The rows'
    #   order on each side and the depth of each group's pin junctions in its pin tracks
    #   are chosen so that every group's modelled wiring per unit (the plan's "wiring",
    #   sic::resarray::wiring) is the same.
    set trackw $sic::resarray::trackw; set busw $sic::resarray::busw; set tgap $sic::resarray::tgap
    set ws [sic::resarray::stubw $w]
    set hj [expr {$ws / 2.0}]
    set ytop0 [expr {$Ltop + $head + 0.6}]
    set ybot0 [expr {-$head - 0.6}]
    set xleft -1.0
    set xright [expr {$xmax + 1.0}]
    # Rows, their order and the pin junctions' depth; a group whose pin tracks lack
    # the depth it needs gets them widened, and the rows are laid out again (at most
    # 8 rounds).
    set extra [dict create]
    for {set round 0} {$round < 8} {incr round} {
        set rows [dict create top {} bot {}]
        foreach side {top bot} {
            # links take the rows nearest the heads; pin tracks the rows beyond them
            set rw {}
            foreach kind {links pins} {
                set spans {}; set ids {}
                set i 0
                foreach lk $links {
                    set pin [dict get $lk pin]
                    if {[dict get $lk side] eq $side && (($kind eq "pins") == ($pin in {A B}))} {
                        set xs [lmap h [dict get $lk heads] {lindex $cx [lindex $h 0]}]
                        set a [expr {[tcl::mathfunc::min {*}$xs] - $hj - 0.15}]
                        set b [expr {[tcl::mathfunc::max {*}$xs] + $hj + 0.15}]
                        if {$pin eq "A"} { set a $xleft }
                        if {$pin eq "B"} { set b $xright }
                        lappend spans [list $a $b]
                        lappend ids $i
                    }
                    incr i
                }
                set first [llength $rw]
                foreach i $ids t [sic::plan::tracks $spans $tgap] s $spans {
                    set lk [lindex $links $i]
                    # a pin track that joins M strings carries their current: M x busw wide
                    set tw [expr {$kind eq "pins" ? [llength [dict get $lk heads]] * $busw : $trackw}]
                    set g [dict get $lk grp]
                    if {$kind eq "pins" && [dict exists $extra $g]} { set tw [expr {max($tw, $trackw + [dict get $extra $g])}] }
                    set t [expr {$first + $t}]
                    lset links $i [dict replace $lk track $t span $s width $tw]
                    while {[llength $rw] <= $t} { lappend rw 0 }
                    lset rw $t [expr {max([lindex $rw $t], $tw)}]
                }
            }
            dict set rows $side $rw
        }
        # The rows' order on each side: the one that gives every group the same wiring
        # per unit (sic::resarray::order). The heads of each group, and what does not
        # move with the order: the links' and the pin tracks' resistance per unit.
        set heads {}
        set fixed [dict create]
        dict for {grp ms} $strings {
            lassign $ms m n
            dict set fixed $grp 0.0
        }
        foreach lk $links {
            if {[dict get $lk side] eq "both"} continue
            set grp [dict get $lk grp]
            lassign [dict get $strings $grp] m n
            foreach h [dict get $lk heads] { lappend heads [list $grp [dict get $lk side] [dict get $lk track]] }
            set xs [lsort -real [lmap h [dict get $lk heads] {lindex $cx [lindex $h 0]}]]
            switch -- [dict get $lk pin] {
                0 {
                    # a link: its span between the two via1 centres, once in one of m
                    # strings of n units
                    set r [sic::resarray::track_ohm [expr {[lindex $xs end] - [lindex $xs 0]}] $trackw]
                    dict set fixed $grp [expr {[dict get $fixed $grp] + $r / ($m * $n)}]
                }
                A - B {
                    set r [sic::resarray::bus_ohm $xs [dict get $lk pin] $xleft $xright [dict get $lk width]]
                    dict set fixed $grp [expr {[dict get $fixed $grp] + $r * $m / double($n)}]
                }
            }
        }
        # What the order leaves is taken up by the pin junctions: a group below the
        # others takes its pin junctions deeper into its pin tracks (up to the width
        # past trackw), lengthening those stubs. The order is chosen with those depths.
        set pinfrac [dict create]; set room [dict create]
        foreach lk $links {
            if {[dict get $lk pin] ni {A B}} continue
            set g [dict get $lk grp]
            set r [expr {[dict get $lk width] - $trackw}]
            dict set room $g [expr {[dict exists $room $g] ? min([dict get $room $g], $r) : $r}]
        }
        dict for {g ms} $strings {
            lassign $ms m n
            # pin heads: two of the 2n heads of each string
            dict set pinfrac $g [expr {1.0 / $n}]
        }
        set coef [sic::resarray::stub_ohm 2.0 $ws]
        set order [sic::resarray::order $rows $heads $fixed $coef $tgap $pinfrac $room]
        # row t starts off(t) from the row of heads: the rows nearer, each with its gap
        set off [sic::resarray::offsets $rows $order $tgap]
        foreach side {top bot} {
            set o 0.0
            foreach r [dict get $rows $side] { set o [expr {$o + $r + $tgap}] }
            dict set rows ${side}_total [expr {max($o, $trackw + $tgap)}]
        }
        set wiring [sic::resarray::wiring $rows $order $heads $fixed $coef $tgap]
        set depth [sic::resarray::depths $wiring $pinfrac $room $coef]
        set need [sic::resarray::depths $wiring $pinfrac [dict map {g r} $room {set r 1e9}] $coef]
        set short 0
        dict for {g e} $need {
            if {$e > [dict get $depth $g] + 0.005} {
                set old [expr {[dict exists $extra $g] ? [dict get $extra $g] : 0.0}]
                dict set extra $g [expr {max($old, $e + 0.005)}]
                set short 1
            }
        }
        dict for {g e} $depth {
            dict set wiring $g [expr {[dict get $wiring $g] + $coef * [dict get $pinfrac $g] * $e}]
        }
        if {!$short} break
    }
    if {$short} {
        # the pin tracks still lack the depth that equal wiring needs: an error, not a
        # drawing whose units carry unequal wiring
        error "sic::resarray: option -groups [dict get $o groups] -connect {[dict get $o connect]}: the matched wiring did not settle in 8 rounds (pin track depth short for [join [dict keys $extra] {, }])"
    }
    foreach lk $links {
        set side [dict get $lk side]
        if {$side eq "both"} continue
        # the track lies on the edge of its row nearer the heads
        set t [dict get $lk track]
        set tw [dict get $lk width]
        set o [lindex [dict get $off $side] $t]
        if {$side eq "top"} {
            set ty0 [expr {$ytop0 + $o}]; set ty1 [expr {$ty0 + $tw}]
        } else {
            set ty1 [expr {$ybot0 - $o}]; set ty0 [expr {$ty1 - $tw}]
        }
        lassign [dict get $lk span] a b
        sic::plan::R metal2 $a $ty0 $b $ty1
        set pin [dict get $lk pin]
        # a pin's label at its track's end on the cell's edge
        if {$pin eq "A"} {
            set lab [list metal2 [sic::kit::snap $a] [sic::kit::snap $ty0] [sic::kit::snap [expr {$a + 0.3}]] \
                [sic::kit::snap $ty1] [dict get $lk net]]
        } elseif {$pin eq "B"} {
            set lab [list metal2 [sic::kit::snap [expr {$b - 0.3}]] [sic::kit::snap $ty0] [sic::kit::snap $b] \
                [sic::kit::snap $ty1] [dict get $lk net]]
        } else {
            set lab [list metal2 [sic::kit::snap $a] [sic::kit::snap $ty0] [sic::kit::snap [expr {$a + 0.3}]] \
                [sic::kit::snap $ty1] [dict get $lk net]]
        }
        if {$pin ne "0"} {
            lappend labels $lab
        } else {
            # an inner link keeps its name (G_nK) in the extraction
            lappend netlabels $lab
        }
        # every head's junction: the same via1 area, trackw long, on the track's edge
        # nearer the heads (a pin junction deeper by its group's depth)
        set e [expr {$pin in {A B} ? [dict get $depth [dict get $lk grp]] : 0.0}]
        if {$side eq "top"} {
            set jy0 [expr {$ty0 + $e}]; set jy1 [expr {$jy0 + $trackw}]
        } else {
            set jy1 [expr {$ty1 - $e}]; set jy0 [expr {$jy1 - $trackw}]
        }
        foreach h [dict get $lk heads] {
            set x [lindex $cx [lindex $h 0]]
            if {$side eq "top"} {
                sic::plan::R metal1 [expr {$x - $ws / 2}] [expr {$Ltop + 0.5}] [expr {$x + $ws / 2}] $jy1
            } else {
                sic::plan::R metal1 [expr {$x - $ws / 2}] $jy0 [expr {$x + $ws / 2}] -0.5
            }
            sic::plan::R via1 [expr {$x - $ws / 2 + 0.03}] [expr {$jy0 + 0.03}] [expr {$x + $ws / 2 - 0.03}] [expr {$jy1 - 0.03}]
        }
    }
    # The ring: p-tap around the row and its tracks, pin SUB; dummies strapped to it.
    set ytop [expr {$ytop0 + [dict get $rows top_total] + 0.6}]
    set ybot [expr {$ybot0 - [dict get $rows bot_total] - 0.6}]
    set rx0 [expr {$xleft - 0.6 - 0.41}]
    set rx1 [expr {$xright + 0.6 + 0.41}]
    set ry0 [expr {$ybot - 0.41}]
    set ry1 [expr {$ytop + 0.41}]
    lappend shapes {*}[sic::guardring::ring psd psc $rx0 $ry0 $rx1 $ry1 0.41]
    lappend labels [list metal1 [sic::kit::snap [expr {$rx0 + 0.06}]] [sic::kit::snap [expr {$ry0 + 0.06}]] \
        [sic::kit::snap [expr {$rx0 + 0.35}]] [sic::kit::snap [expr {$ry0 + 0.35}]] SUB]
    foreach i [lsearch -all -exact $seq D] {
        set x [lindex $cx $i]
        if {$dn eq "SUB"} {
            sic::plan::R metal1 [expr {$x - $stub / 2}] [expr {$Ltop + 0.5}] [expr {$x + $stub / 2}] [expr {$ry1 - 0.12}]
            sic::plan::R metal1 [expr {$x - $stub / 2}] [expr {$ry0 + 0.12}] [expr {$x + $stub / 2}] -0.5
            dict set nodes [list $i top] SUB
            dict set nodes [list $i bot] SUB
        }
    }
    if {$dn ne "SUB"} {
        error "sic::resarray: option -dummy_net $dn: only SUB is drawn so far"
    }
    # netlist units
    set k 0
    foreach u $seq {
        lappend units [list $u [dict get $nodes [list $k bot]] [dict get $nodes [list $k top]]]
        incr k
    }
    return [dict create shapes $shapes labels $labels netlabels $netlabels pins $pins units $units seq $seq \
        model [dict get $d model] w $w l $L pitch $pitch wiring $wiring]
}

proc sic::resarray {args} {
    if {[sic::helpcall sic::resarray $args]} return
    set o [sic::resarray_options $args]
    set plan [sic::resarray_plan $o]
    set name [dict get $o name]
    set lines {}
    set i 0
    foreach u [dict get $plan units] {
        lassign $u grp a b
        lappend lines "X${grp}_$i $a $b SUB [dict get $plan model] W=[dict get $plan w] L=[dict get $plan l] mult=1"
        incr i
    }
    set call [sic::views::call sic::resarray $o {dev units groups l pattern connect dummy_net name}]
    return [sic::emit sic::resarray $name $plan [sic::views::subckt $name [dict get $plan pins] $call $lines] {SUB ground}]
}
