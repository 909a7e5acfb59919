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
# Each link is a metal2 track (0.6 um wide) above or below the row, reached from the
# heads by metal1; tracks are shared where their spans do not meet. A p-tap ring (pin
# SUB) closes the cell. Pins, in order: G_A G_B of each group (the chain's two ends), SUB, then
# -dummy_net when it is not SUB.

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

proc sic::resarray_options {arglist} {
    set o [sic::options sic::resarray {
        {dev {} required}
        {units {} any}
        {groups {} required}
        {l {} any}
        {pattern interdigit {oneof interdigit centroid}}
        {connect {} any}
        {dummy_net SUB any}
        {name {} any}
    } $arglist]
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

# sic::resarray_plan OPTS -> plan: shapes, labels, pins, units (for the netlist).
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
                lappend links [dict create net $net side $side \
                    heads [list [list [lindex $str $i] $side] [list [lindex $str [expr {$i + 1}]] $side]] pin 0]
            }
            lappend ends [list [lindex $str end] [expr {[llength $str] % 2 ? "top" : "bot"}]]
        }
        lappend links [dict create net ${grp}_A side bot heads $starts pin 1]
        set eside [lindex $ends 0 1]
        lappend links [dict create net ${grp}_B side $eside heads $ends pin 1]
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
        lappend links [dict create net $dn side both heads $dh pin 1]
        lappend pins $dn
    }

    # Track assignment per side.
    set trackw 0.6; set tpitch 1.0; set tgap 0.6
    set ytop0 [expr {$Ltop + $head + $tgap}]
    set ybot0 [expr {-$head - $tgap}]
    set xleft -1.0
    set ntrack [dict create top 0 bot 0]
    foreach side {top bot} {
        set spans {}; set ids {}
        set i 0
        foreach lk $links {
            if {[dict get $lk side] eq $side} {
                set xs [lmap h [dict get $lk heads] {lindex $cx [lindex $h 0]}]
                set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
                if {[dict get $lk pin]} { set a $xleft }
                lappend spans [list [expr {$a - 0.3}] [expr {$b + 0.3}]]
                lappend ids $i
            }
            incr i
        }
        set tr [sic::plan::tracks $spans 0.4]
        foreach i $ids t $tr s $spans {
            lset links $i [dict replace [lindex $links $i] track $t span $s]
            if {$t + 1 > [dict get $ntrack $side]} { dict set ntrack $side [expr {$t + 1}] }
        }
    }
    foreach lk $links {
        set side [dict get $lk side]
        if {$side eq "both"} continue
        # track centre: the tracks stack up from ytop0 above the row, down from ybot0 below
        set t [dict get $lk track]
        set yc [expr {$side eq "top" ? $ytop0 + $t * $tpitch + $trackw / 2.0
                                     : $ybot0 - $t * $tpitch - $trackw / 2.0}]
        lassign [dict get $lk span] a b
        # the track overhangs its end vias by 0.25 um (via1 enclosure on metal2)
        if {[dict get $lk pin]} { set a $xleft } else { set a [expr {$a + 0.05}] }
        set b [expr {$b - 0.05}]
        sic::plan::R metal2 $a [expr {$yc - $trackw / 2}] $b [expr {$yc + $trackw / 2}]
        set lab [list metal2 [sic::kit::snap $a] [sic::kit::snap [expr {$yc - $trackw / 2}]] \
            [sic::kit::snap [expr {$a + 0.3}]] [sic::kit::snap [expr {$yc + $trackw / 2}]] [dict get $lk net]]
        if {[dict get $lk pin]} {
            lappend labels $lab
        } else {
            # an inner link keeps its name (G_nK) in the extraction
            lappend netlabels $lab
        }
        foreach h [dict get $lk heads] {
            set x [lindex $cx [lindex $h 0]]
            if {$side eq "top"} {
                sic::plan::R metal1 [expr {$x - $stub / 2}] [expr {$Ltop + 0.5}] [expr {$x + $stub / 2}] [expr {$yc + 0.16}]
            } else {
                sic::plan::R metal1 [expr {$x - $stub / 2}] [expr {$yc - 0.16}] [expr {$x + $stub / 2}] -0.5
            }
            sic::plan::R via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        }
    }
    # The ring: p-tap around the row and its tracks, pin SUB; dummies strapped to it.
    set nt [dict get $ntrack top]; set nb [dict get $ntrack bot]
    set ytop [expr {$ytop0 + max($nt, 1) * $tpitch + 0.6}]
    set ybot [expr {$ybot0 - max($nb, 1) * $tpitch - 0.6}]
    set rx0 [expr {$xleft - 0.6 - 0.41}]
    set rx1 [expr {$xmax + 1.0 + 0.41}]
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
        model [dict get $d model] w $w l $L pitch $pitch]
}

proc sic::resarray {args} {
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
