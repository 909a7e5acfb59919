# Tests of sic::resarray (lib/resarray.tcl sic::resarray_options, sic::plan::tracks,
# sic::resarray_plan, sic::resarray): unit counts per group, dummies at the row ends,
# the interdigit spread (every two groups within one unit pitch, or refused), the
# mirror-symmetric centroid row, the links of series, parallel and Ns groups, the
# metal2 tracks, the matched wiring (the model of each group's wiring per unit, the
# rows' order, the pin junctions' depth, one via1 area of one size per head, pins at
# the left and right edges), the pins of the three views, the SPICE lines, the drawn
# body length, and bad calls (a Tcl error naming the option and the value, no file in
# the outdir).
# resarray-* plan tests run in tclsh. resarray-magic-* and resarray-mag-* draw in one
# Magic run (temporary folder). Without magic on PATH they fail. The extracted cells
# are compared with their .spice by the sign-off's LVS, not here.
# Reference call (lib/points.tcl):
#   sic::resarray -dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit
#
# Drawn cells (folder cells/):
#   resarray_res_high_po_0p35_...  the reference call (default name)
#   res_small    -dev res_high_po_0p69 -l 2 -groups {A 2 B 2 D 2} -pattern centroid
#   res_gain     -dev res_high_po_1p41 -l 4 -groups {R1 9 R2 18 D 2} -connect {R1 3s}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::resarraytest {
    namespace import ::tcltest::*

    variable ref {-dev res_high_po_0p35 -units 24 -groups {R1 2 R2 20 D 2} -pattern interdigit}
    variable refname resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit
    # the name the library builds for the reference call (resarray-name-1 checks it)
    variable drawnref [dict get [sic::resarray_options $ref] name]
    variable small {-dev res_high_po_0p69 -l 2 -groups {A 2 B 2 D 2} -pattern centroid -name res_small}
    variable gain {-dev res_high_po_1p41 -l 4 -groups {R1 9 R2 18 D 2} -connect {R1 3s} -pattern interdigit -name res_gain}

    # The drawn cells: name, call, the string lengths of each group (G_A to G_B).
    variable drawn [list \
        $drawnref  $ref   {R1 2 R2 20} \
        res_small  $small {A 2 B 2} \
        res_gain   $gain  {R1 {3 3 3} R2 18} \
    ]

    # plan ARGS: the plan of the reference call, ARGS added or replacing its options.
    proc plan {args} {
        variable ref
        return [sictest::resarray_plan {*}[dict merge $ref $args]]
    }

    # count LIST X: how many times X is in LIST.
    proc count {list x} { return [llength [lsearch -all -exact $list $x]] }

    # active GROUPS: the groups without the dummies D.
    proc active {g} { return [dict remove $g D] }

    # bodies PLAN: the ppolyres rectangles {x0 y0 x1 y1}, left to right.
    proc bodies {p} {
        set out {}
        foreach s [dict get $p shapes] {
            if {[lindex $s 0] eq "ppolyres"} { lappend out [lrange $s 1 4] }
        }
        return [lsort -real -index 0 $out]
    }

    # The group sets, patterns and -connect words the sweeps cover. Centroid points
    # with an odd group are left out (a bad call, resarray-call-centroid-odd-1). Each
    # group set runs with every group series, every group parallel, and every group
    # in strings of its least divisor above 1 (series when the count is prime or 1).
    variable sweep {}
    foreach g {
        {R1 2 R2 20 D 2} {R1 9 R2 18 D 2} {A 2 B 2 D 2} {A 1 B 1} {A 3 B 5 D 4}
        {A 4 B 4 C 8 D 4} {A 1 B 2 C 3 E 4 D 2} {R1 6 R2 6} {A 12 B 4 C 2 D 6}
        {A 2 B 2 C 2 D 2} {A 3 B 3 C 3} {A 4 B 4 C 4 D 2}
    } {
        set par {}; set str {}
        dict for {k n} [active $g] {
            lappend par $k parallel
            set d 2
            while {$d < $n && $n % $d} { incr d }
            lappend str $k [expr {$d < $n ? "${d}s" : "series"}]
        }
        foreach pat {interdigit centroid} {
            if {$pat eq "centroid" && [llength [lmap n [dict values [active $g]] {expr {$n % 2 ? $n : [continue]}}]]} {
                continue
            }
            foreach c [list {} $par $str] { lappend sweep [list $g $pat $c] }
        }
    }

    # sweep_plan C: the plan of sweep point C (res_high_po_0p35, -l 1).
    proc sweep_plan {c} {
        lassign $c g pat con
        return [sictest::resarray_plan -dev res_high_po_0p35 -l 1 -groups $g -pattern $pat \
            -connect $con -name sweep]
    }

    # link_problems PLAN GROUPS CONNECT: what breaks the link rule. Each group's units in
    # row order, cut into strings (series: one; parallel: one per unit; Ns: N units
    # each); a string starts on the bottom head of its first unit at G_A, joins unit
    # k to unit k+1 over the top for k = 0, 2, 4 ... and over the bottom for k = 1,
    # 3 ...; it ends at G_B on the free head of its last unit. A link net is on the
    # two heads it joins and no other; both heads of a dummy are on SUB.
    proc link_problems {p g con} {
        set seq [dict get $p seq]
        set units [dict get $p units]
        set pins [dict get $p pins]
        set bad {}
        set heads [dict create]
        set k 0
        foreach u $units {
            lassign $u grp bot top
            if {$grp ne [lindex $seq $k]} { lappend bad "unit $k: group $grp, row $seq" }
            dict lappend heads $bot [list $k bot]
            dict lappend heads $top [list $k top]
            if {$grp eq "D" && ($bot ne "SUB" || $top ne "SUB")} { lappend bad "dummy $k: $bot $top" }
            incr k
        }
        dict for {grp n} [active $g] {
            set idx [lsearch -all -exact $seq $grp]
            set how [expr {[dict exists $con $grp] ? [dict get $con $grp] : "series"}]
            switch -- $how {
                series   { set per $n }
                parallel { set per 1 }
                default  { set per [string range $how 0 end-1] }
            }
            for {set s 0} {$s < $n} {incr s $per} {
                set str [lrange $idx $s [expr {$s + $per - 1}]]
                set first [lindex $units [lindex $str 0]]
                if {[lindex $first 1] ne "${grp}_A"} {
                    lappend bad "$grp string at unit [lindex $str 0]: starts on [lindex $first 1], not ${grp}_A"
                }
                for {set i 0} {$i < [llength $str] - 1} {incr i} {
                    set side [expr {$i % 2 ? 1 : 2}]
                    set a [lindex $units [lindex $str $i] $side]
                    set b [lindex $units [lindex $str $i+1] $side]
                    set where [expr {$side == 2 ? "top" : "bottom"}]
                    if {$a ne $b || $a in $pins} {
                        lappend bad "$grp units [lindex $str $i], [lindex $str $i+1]: $where heads $a, $b"
                    } elseif {[llength [dict get $heads $a]] != 2} {
                        lappend bad "$grp link $a on heads [dict get $heads $a]"
                    }
                }
                set end [expr {[llength $str] % 2 ? 2 : 1}]
                set last [lindex $units [lindex $str end] $end]
                if {$last ne "${grp}_B"} {
                    lappend bad "$grp string at unit [lindex $str 0]: ends on $last, not ${grp}_B"
                }
            }
        }
        return $bad
    }

    # --- options (tclsh) ---

    test resarray-name-1 {reference call: default name resarray_res_high_po_0p35_R1_2_R2_20_D_2_l0p51_interdigit} -body {
        set drawnref
    } -result $refname

    test resarray-name-2 {-name given: the name as given} -body {
        dict get [sic::resarray_options [concat $ref -name irs_rdiv]] name
    } -result irs_rdiv

    test resarray-options-1 {no -l: one square, w + 0.16 um (0p35: 0.51; 1p41: 1.57); no -units: the sum of -groups} -body {
        set a [sic::resarray_options {-dev res_high_po_0p35 -groups {R1 2 R2 20 D 2}}]
        set b [sic::resarray_options {-dev res_high_po_1p41 -groups {R1 9 R2 18 D 2}}]
        list [expr {[dict get $a l] + 0.0}] [dict get $a units] [expr {[dict get $b l] + 0.0}] [dict get $b units]
    } -result {0.51 24 1.57 29}

    test resarray-options-2 {defaults: -pattern interdigit, -connect {} (series), -dummy_net SUB} -body {
        set o [sic::resarray_options {-dev res_high_po_0p35 -groups {R1 2 R2 20 D 2}}]
        lmap k {pattern connect dummy_net} {dict get $o $k}
    } -result {interdigit {} SUB}

    # The default name holds every option that changes the drawing (group counts, -l,
    # -connect), so calls that draw different cells never share a name.
    test resarray-name-3 {calls that differ only in the group counts, in -l, or in -connect get different default names} -body {
        set base {-dev res_high_po_0p35 -groups {R1 2 R2 20 D 2}}
        lmap {a b} [list \
            {} {-groups {R1 4 R2 18 D 2}} \
            {-l 0.51} {-l 2} \
            {} {-connect {R2 parallel}} \
        ] {
            expr {[dict get [sic::resarray_options [dict merge $base $a]] name]
                ne [dict get [sic::resarray_options [dict merge $base $b]] name]}
        }
    } -result {1 1 1}

    # --- unit counts and dummies ---

    test resarray-sweep-1 {the sweep covers both patterns and series, parallel and Ns links} -body {
        set words {}
        foreach c $sweep {
            foreach w [dict values [lindex $c 2]] { lappend words [regsub {^\d+s$} $w Ns] }
        }
        list [lsort -unique [lmap c $sweep {lindex $c 1}]] [lsort -unique $words]
    } -result {{centroid interdigit} {Ns parallel series}}

    test resarray-units-count-1 {each group has its count of units; the row holds the sum of -groups} -body {
        set bad {}
        foreach c $sweep {
            set g [lindex $c 0]
            set seq [dict get [sweep_plan $c] seq]
            set got [lmap k [dict keys $g] {count $seq $k}]
            if {$got ne [dict values $g] || [llength $seq] != [tcl::mathop::+ {*}[dict values $g]]} {
                lappend bad "$c: counts $got, row of [llength $seq]"
            }
        }
        set bad
    } -result {}

    test resarray-units-ref-1 {reference call: 24 units; R1 2, R2 20, D 2} -body {
        set seq [dict get [plan] seq]
        list [llength $seq] [count $seq R1] [count $seq R2] [count $seq D]
    } -result {24 2 20 2}

    test resarray-dummies-ends-1 {D/2 dummies at each row end, no dummy inside the row} -body {
        set bad {}
        foreach c $sweep {
            set g [lindex $c 0]
            set nd [expr {[dict exists $g D] ? [dict get $g D] : 0}]
            set seq [dict get [sweep_plan $c] seq]
            set want [lsearch -all -exact $seq D]
            set ends {}
            for {set i 0} {$i < $nd / 2} {incr i} { lappend ends $i }
            for {set i [expr {[llength $seq] - $nd / 2}]} {$i < [llength $seq]} {incr i} { lappend ends $i }
            if {$want ne $ends} { lappend bad "$c: dummies at $want" }
        }
        set bad
    } -result {}

    test resarray-bodies-1 {one ppolyres body per unit: x0 = k x pitch, width w, height l - 0.16 um (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set b [bodies $p]
            if {[llength $b] != [llength [dict get $p seq]]} { lappend bad "$c: [llength $b] bodies"; continue }
            set k 0
            foreach r $b {
                lassign $r x0 y0 x1 y1
                if {abs($x0 - $k * [dict get $p pitch]) > 1e-6 || abs($x1 - $x0 - 0.35) > 1e-6
                        || abs($y1 - $y0 - (1.0 - 0.16)) > 1e-6} {
                    lappend bad "$c body $k: $r"
                    break
                }
                incr k
            }
        }
        set bad
    } -result {}

    test resarray-bodies-2 {reference call: 24 bodies of 0.35 x 0.35 um (-l 0.51, drawn 0.51 - 0.16)} -body {
        lsort -unique [lmap r [bodies [plan]] {
            lassign $r x0 y0 x1 y1
            format "%.3f %.3f" [expr {$x1 - $x0}] [expr {$y1 - $y0}]
        }]
    } -result {{0.350 0.350}}

    # --- interdigit: groups spread in proportion ---

    test resarray-interdigit-spread-1 {interdigit: after unit i of T active units, group k has placed within 1 unit of n_k x i / T} -body {
        set bad {}
        foreach c $sweep {
            lassign $c g pat con
            if {$pat ne "interdigit"} continue
            set act [active $g]
            set total [tcl::mathop::+ {*}[dict values $act]]
            set row [lmap u [dict get [sweep_plan $c] seq] {expr {$u eq "D" ? [continue] : $u}}]
            set placed [dict map {k n} $act {set n 0}]
            set i 0
            foreach u $row {
                incr i
                dict incr placed $u
                dict for {k n} $act {
                    if {abs([dict get $placed $k] - double($n) * $i / $total) >= 1} {
                        lappend bad "$c: unit $i, group $k has [dict get $placed $k]"
                    }
                }
            }
        }
        set bad
    } -result {}

    test resarray-interdigit-ref-1 {reference call: R1 at units 6 and 17 of 0..23, R2 elsewhere, D at 0 and 23} -body {
        set seq [dict get [plan] seq]
        list [lsearch -all -exact $seq R1] [lsearch -all -exact $seq D] [count $seq R2]
    } -result {{6 17} {0 23} 20}

    # res_spread PLAN: {S A B}: S the largest distance between two groups' centroids
    # (mean x0 of the group's bodies) over the unit pitch (the least distance between
    # two bodies' x0), A and B those groups; dummies take no part.
    proc res_spread {p} {
        set b [bodies $p]
        set pitch [expr {[lindex $b 1 0] - [lindex $b 0 0]}]
        set sum [dict create]
        set n [dict create]
        foreach u [dict get $p seq] r $b {
            if {$u eq "D"} continue
            dict set sum $u [expr {([dict exists $sum $u] ? [dict get $sum $u] : 0.0) + [lindex $r 0]}]
            dict incr n $u
        }
        set out {0 {} {}}
        foreach a [dict keys $sum] {
            foreach c [dict keys $sum] {
                set d [expr {([dict get $sum $c] / [dict get $n $c] - [dict get $sum $a] / [dict get $n $a]) / $pitch}]
                if {$d > [lindex $out 0] + 1e-9} { set out [list $d $a $c] }
            }
        }
        return $out
    }

    test resarray-interdigit-pitch-1 {interdigit sweep: every two groups' centroids (body x0) within one unit pitch} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 1] ne "interdigit"} continue
            lassign [res_spread [sweep_plan $c]] d a b
            if {$d > 1 + 1e-9} { lappend bad "$c: $a to $b [format %.3f $d] pitches" }
        }
        set bad
    } -result {}

    # three groups of equal count (res_high_po_0p69, -l 2, D 2): rows and spreads
    proc three {n} {
        set p [sictest::resarray_plan -dev res_high_po_0p69 -l 2 -groups [list A $n B $n C $n D 2] \
            -pattern interdigit]
        return [list [dict get $p seq] [format %.3f [lindex [res_spread $p] 0]]]
    }

    test resarray-interdigit-three-1 {A B C of 2 units each: D A B C C B A D, 0 pitches} -body {
        three 2
    } -result {{D A B C C B A D} 0.000}

    test resarray-interdigit-three-2 {A B C of 3 units each: the odd units in the middle, 0.667 pitches} -body {
        three 3
    } -result {{D A B C A C B C B A D} 0.667}

    test resarray-interdigit-three-3 {A B C of 4 units each (res_three): D A B C A B C C B A C B A D, 0 pitches} -body {
        three 4
    } -result {{D A B C A B C C B A C B A D} 0.000}

    test resarray-interdigit-unequal-1 {A 6 B 3 C 2 and C 2 B 3 A 6: one row, 0 pitches} -body {
        lmap g {{A 6 B 3 C 2 D 2} {C 2 B 3 A 6 D 2}} {
            set p [sictest::resarray_plan -dev res_high_po_0p35 -groups $g -pattern interdigit]
            list [dict get $p seq] [format %.3f [lindex [res_spread $p] 0]]
        }
    } -result {{{D A B A C A B A C A B A D} 0.000} {{D A B A C A B A C A B A D} 0.000}}

    test resarray-interdigit-unequal-2 {A 1 B 1 C 3 and C 3 A 1 B 1: refused, C and A 1.33 unit pitches apart} -body {
        lmap g {{A 1 B 1 C 3} {C 3 A 1 B 1}} {
            list [catch {sictest::resarray_plan -dev res_high_po_0p35 -groups $g -pattern interdigit} msg] $msg
        }
    } -result {{1 {sic::resarray: option -pattern interdigit: groups C and A lie 1.33 unit pitches apart, centroid to centroid (at most 1); use -pattern centroid (-groups A 1 B 1 C 3)}} {1 {sic::resarray: option -pattern interdigit: groups C and A lie 1.33 unit pitches apart, centroid to centroid (at most 1); use -pattern centroid (-groups C 3 A 1 B 1)}}}

    test resarray-interdigit-two-1 {two groups unchanged: res_gain R1 at units 2, 5, ... 26 of 0..28, D at 0 and 28} -body {
        set seq [dict get [sictest::resarray_plan {*}$gain] seq]
        list [lsearch -all -exact $seq R1] [lsearch -all -exact $seq D] [count $seq R2]
    } -result {{2 5 8 11 14 17 20 23 26} {0 28} 18}

    # --- centroid: mirror-symmetric row, every group's centroid on the row centre ---

    test resarray-centroid-mirror-1 {centroid: the row reads the same reversed} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 1] ne "centroid"} continue
            set seq [dict get [sweep_plan $c] seq]
            if {$seq ne [lreverse $seq]} { lappend bad "$c: $seq" }
        }
        set bad
    } -result {}

    test resarray-centroid-centre-1 {centroid: each group's mean body x equals the row centre (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 1] ne "centroid"} continue
            set p [sweep_plan $c]
            set b [bodies $p]
            set centre [expr {([lindex $b 0 0] + [lindex $b end 2]) / 2.0}]
            foreach k [dict keys [active [lindex $c 0]]] {
                set xs [lmap i [lsearch -all -exact [dict get $p seq] $k] {
                    expr {([lindex $b $i 0] + [lindex $b $i 2]) / 2.0}
                }]
                set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
                if {abs($mean - $centre) > 1e-6} { lappend bad "$c group $k: $mean, centre $centre" }
            }
        }
        set bad
    } -result {}

    test resarray-centroid-ref-1 {-groups {A 2 B 2 D 2} centroid (res_small): D A B B A D} -body {
        dict get [sictest::resarray_plan {*}$small] seq
    } -result {D A B B A D}

    # --- links: series, parallel, Ns ---

    test resarray-links-1 {every sweep point: strings in row order from G_A to G_B, links alternately top and bottom, dummies on SUB} -body {
        set bad {}
        foreach c $sweep {
            lassign $c g pat con
            foreach e [link_problems [sweep_plan $c] $g $con] { lappend bad "$c: $e" }
        }
        set bad
    } -result {}

    test resarray-links-ref-1 {reference call: the link rule of resarray-links-1 holds} -body {
        link_problems [plan] {R1 2 R2 20 D 2} {}
    } -result {}

    test resarray-series-ref-1 {reference call, R2 series: unit i bottom-top nets, the first four and the last} -body {
        set u [dict get [plan] units]
        list [lindex $u 1] [lindex $u 2] [lindex $u 3] [lindex $u 4] [lindex $u 22]
    } -result {{R2 R2_A R2_n0} {R2 R2_n1 R2_n0} {R2 R2_n1 R2_n2} {R2 R2_n3 R2_n2} {R2 R2_B R2_n18}}

    test resarray-series-order-1 {series: the walk from G_A to G_B visits the group's units in row order} -body {
        set bad {}
        foreach c $sweep {
            lassign $c g pat con
            set p [sweep_plan $c]
            set devs {}
            set k 0
            foreach u [dict get $p units] { lappend devs [list $k [lindex $u 1] [lindex $u 2]]; incr k }
            dict for {grp n} [active $g] {
                if {[dict exists $con $grp] && [dict get $con $grp] ne "series"} continue
                set mine [lmap d $devs {expr {[lindex [dict get $p seq] [lindex $d 0]] eq $grp ? $d : [continue]}}]
                set s [sictest::strings $mine ${grp}_A ${grp}_B]
                if {$s ne [list [lsearch -all -exact [dict get $p seq] $grp]]} { lappend bad "$c $grp: $s" }
            }
        }
        set bad
    } -result {}

    test resarray-parallel-1 {-connect {R1 parallel R2 parallel}: every unit's bottom on G_A, top on G_B} -body {
        lsort -unique [lmap u [dict get [plan -connect {R1 parallel R2 parallel}] units] {
            lassign $u grp bot top
            expr {$grp eq "D" ? [continue] : "$grp $bot $top"}
        }]
    } -result {{R1 R1_A R1_B} {R2 R2_A R2_B}}

    test resarray-strings-1 {res_gain, R1 3s on 9 units: 3 strings of 3 units in row order, each from R1_A to R1_B} -body {
        set p [sictest::resarray_plan {*}$gain]
        set devs {}
        set k 0
        foreach u [dict get $p units] {
            if {[lindex $u 0] eq "R1"} { lappend devs [list $k [lindex $u 1] [lindex $u 2]] }
            incr k
        }
        list [lsearch -all -exact [dict get $p seq] R1] [sictest::strings $devs R1_A R1_B]
    } -result {{2 5 8 11 14 17 20 23 26} {{2 5 8} {11 14 17} {20 23 26}}}

    test resarray-strings-2 {res_gain: R1_A on the 3 string starts' bottom heads, R1_B on the 3 ends' top heads} -body {
        set u [dict get [sictest::resarray_plan {*}$gain] units]
        list [lmap i {2 11 20} {lindex $u $i 1}] [lmap i {8 17 26} {lindex $u $i 2}]
    } -result {{R1_A R1_A R1_A} {R1_B R1_B R1_B}}

    # --- metal2 tracks ---

    # overlap A B GAP: the spans A and B (either end first) come closer than GAP.
    proc overlap {a b gap} {
        set a0 [tcl::mathfunc::min {*}$a]; set a1 [tcl::mathfunc::max {*}$a]
        set b0 [tcl::mathfunc::min {*}$b]; set b1 [tcl::mathfunc::max {*}$b]
        return [expr {$a0 < $b1 + $gap && $b0 < $a1 + $gap}]
    }

    # track_problems SPANS GAP: two spans on one track closer than GAP.
    proc track_problems {spans gap} {
        set t [sic::plan::tracks $spans $gap]
        set bad {}
        for {set i 0} {$i < [llength $spans]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
                if {[lindex $t $i] == [lindex $t $j] && [overlap [lindex $spans $i] [lindex $spans $j] $gap]} {
                    lappend bad "[lindex $spans $i] and [lindex $spans $j] on track [lindex $t $i]"
                }
            }
        }
        return $bad
    }

    test resarray-tracks-1 {four spans left to right, gap 0.4: {0 2} {1 3} {2.5 4} {5 6} on tracks 0 1 0 0} -body {
        sic::plan::tracks {{0 2} {1 3} {2.5 4} {5 6}} 0.4
    } -result {0 1 0 0}

    test resarray-tracks-2 {the same spans right to left: tracks 0 0 1 0 (each span keeps its track)} -body {
        sic::plan::tracks {{5 6} {2.5 4} {1 3} {0 2}} 0.4
    } -result {0 0 1 0}

    test resarray-tracks-3 {spans 0.3 apart with gap 0.4 take two tracks; 0.4 apart share one} -body {
        list [sic::plan::tracks {{0 1} {1.3 2}} 0.4] [sic::plan::tracks {{0 1} {1.4 2}} 0.4]
    } -result {{0 1} {0 0}}

    test resarray-tracks-4 {200 spans in random order (seed 7): no two on one track closer than 0.4} -body {
        expr {srand(7)}
        set spans {}
        for {set i 0} {$i < 200} {incr i} {
            set a [expr {round(rand() * 1000) / 10.0}]
            lappend spans [list $a [expr {$a + 0.5 + round(rand() * 100) / 10.0}]]
        }
        track_problems $spans 0.4
    } -result {}

    # sic::plan::tracks reads each span as {min max}: a span given right end first
    # ({6 1}) is placed as {1 6}.
    test resarray-tracks-5 {a span given right end first, {6 1}, does not share a track with {0 5}} -body {
        track_problems {{0 5} {6 1}} 0.4
    } -result {}

    test resarray-metal2-1 {every sweep point: no two metal2 rectangles overlap or touch} -body {
        set bad {}
        foreach c $sweep {
            set m2 {}
            foreach s [dict get [sweep_plan $c] shapes] {
                if {[lindex $s 0] eq "metal2"} { lappend m2 [lrange $s 1 4] }
            }
            for {set i 0} {$i < [llength $m2]} {incr i} {
                lassign [lindex $m2 $i] a b c0 d
                for {set j [expr {$i + 1}]} {$j < [llength $m2]} {incr j} {
                    lassign [lindex $m2 $j] e f g h
                    if {$a <= $g && $e <= $c0 && $b <= $h && $f <= $d} {
                        lappend bad "$c: [lindex $m2 $i] meets [lindex $m2 $j]"
                    }
                }
            }
        }
        set bad
    } -result {}

    # --- matched wiring: every unit carries the same wiring (sic::resarray_plan) ---

    test resarray-stubw-1 {stub width: w - 0.1 um, at least 0.32 (0p35: 0.32; w 0.41: 0.32; w 0.43: 0.33; 1p41: 1.31)} -body {
        lmap w {0.35 0.41 0.43 1.41} {sic::resarray::stubw $w}
    } -result {0.32 0.32 0.33 1.31}

    # Strings end at x 2, 4, 6; edges at 0 and 8; 1 um of track 0.125 ohm. A: 2 um at
    # the whole current, 2 um at 2/3, 2 um at 1/3: 2 + 2 (4/9) + 2 (1/9) = 3.1111 um.
    test resarray-bus-1 {bus_ohm: three strings, A from the left edge and B to the right edge: 0.38889 ohm each} -body {
        list [format %.5f [sic::resarray::bus_ohm {2 4 6} A 0 8 1.0]] [format %.5f [sic::resarray::bus_ohm {2 4 6} B 0 8 1.0]]
    } -result {0.38889 0.38889}

    test resarray-bus-2 {bus_ohm: one string at x 3, edges 0 and 8, 2 um wide: A 3 um, B 5 um of track} -body {
        list [format %.5f [sic::resarray::bus_ohm {3} A 0 8 2.0]] [format %.5f [sic::resarray::bus_ohm {3} B 0 8 2.0]]
    } -result {0.18750 0.31250}

    test resarray-offsets-1 {offsets: rows 1, 2, 1 um placed 2, 0, 1 with gap 0.5: row 0 at 1.5, row 1 at 3.0, row 2 at 0} -body {
        dict get [sic::resarray::offsets {top {1 2 1} bot {}} {top {2 0 1} bot {}} 0.5] top
    } -result {1.5 3.0 0.0}

    test resarray-offsets-2 {offsets: an order that repeats a row, or lacks one, is an error} -body {
        list [catch {sic::resarray::offsets {top {1 1} bot {}} {top {0 0} bot {}} 0.5}] \
             [catch {sic::resarray::offsets {top {1 1} bot {}} {top {0} bot {}} 0.5}] \
             [catch {sic::resarray::offsets {top {1 1} bot {}} {top {1 x} bot {}} 0.5}]
    } -result {1 1 1}

    # Two rows of 1 um, gap 0.4, coef 1 ohm/um: the outer row is 1.4 um out.
    test resarray-wiring-1 {wiring: group A on rows 0 and 1 (mean 0.7 um), B on row 0, fixed 0.1 and 0.2} -body {
        set w [sic::resarray::wiring {top {1 1} bot {}} {top {0 1} bot {}} \
            {{A top 0} {A top 1} {B top 0} {B top 0}} {A 0.1 B 0.2} 1.0 0.4]
        lmap g {A B} {format %.3f [dict get $w $g]}
    } -result {0.800 0.200}

    test resarray-wiring-2 {wiring: a head of a group that FIXED does not name is an error} -body {
        catch {sic::resarray::wiring {top {1} bot {}} {top {0} bot {}} {{C top 0}} {A 0.0} 1.0 0.4}
    } -result 1

    test resarray-spread-1 {spread: the largest difference, with the groups' values in either order (2.0)} -body {
        set r {top {1} bot {}}; set o {top {0} bot {}}
        list [sic::resarray::spread $r $o {} {A 1.0 B 3.0 C 2.0} 1.0 0.4] \
             [sic::resarray::spread $r $o {} {A 3.0 B 1.0 C 2.0} 1.0 0.4]
    } -result {2.0 2.0}

    # A sits on row 1, B on row 0; A's tracks add 0.5 ohm. Row 1 nearer: A 0.5, B 1.4
    # (spread 0.9), not A 1.9, B 0 (1.9). With B's tracks adding 0.5 instead, the
    # first order is the better one.
    test resarray-order-1 {order: two rows, fixed A 0.5: row 1 goes nearer; fixed B 0.5: rows stay 0 1} -body {
        set heads {{A top 1} {A top 1} {B top 0} {B top 0}}
        list [dict get [sic::resarray::order {top {1 1} bot {}} $heads {A 0.5 B 0.0} 1.0 0.4] top] \
             [dict get [sic::resarray::order {top {1 1} bot {}} $heads {A 0.0 B 0.5} 1.0 0.4] top]
    } -result {{1 0} {0 1}}

    # Seven rows (over 6: pairs are swapped): A on row 6, B on row 0. The least
    # spread puts them on neighbouring rows: 1.4 um apart, 1.4 ohm at 1 ohm/um.
    test resarray-order-2 {order: seven rows, A on the outer row, B on the inner: the order leaves them one row apart (spread 1.4)} -body {
        set rows {top {1 1 1 1 1 1 1} bot {}}
        set heads {{A top 6} {B top 0}}
        set o [sic::resarray::order $rows $heads {A 0.0 B 0.0} 1.0 0.4]
        list [format %.3f [sic::resarray::spread $rows $o $heads {A 0.0 B 0.0} 1.0 0.4]] [lsort -integer [dict get $o top]]
    } -result {1.400 {0 1 2 3 4 5 6}}

    # A 1.4 ohm above B; B's pin heads are half its heads: B needs 2.8 um of depth.
    test resarray-residual-1 {residual: B deepens to meet A (0); with 1.0 um of room 0.9 left; with no PINFRAC the order's own 1.4} -body {
        set r {top {1 1} bot {}}; set o {top {0 1} bot {}}
        set h {{A top 1} {B top 0}}
        lmap {pf room} {{A 0.5 B 0.5} {A 9 B 9} {A 0.5 B 0.5} {A 9 B 1.0} {} {}} {
            format %.3f [sic::resarray::residual $r $o $h {A 0.0 B 0.0} 1.0 0.4 $pf $room]
        }
    } -result {0.000 0.900 1.400}

    test resarray-permutations-1 {permutations of four rows: 24 different orders, the given order first} -body {
        set p [sic::resarray::permutations {0 1 2 3}]
        list [llength $p] [llength [lsort -unique $p]] [lindex $p 0]
    } -result {24 24 {0 1 2 3}}

    # A is 1 ohm below B; half of A's heads are pin heads; coef 1 ohm/um per head pair:
    # A needs 2.0 um. With 2.005 um of room it gets 2.0; with 1.995 it gets 1.995.
    test resarray-depths-1 {depths: A needs 2.0 um; room 2.005 gives 2.0, room 1.995 gives 1.995; B, the highest, 0} -body {
        list [sic::resarray::depths {A 1.0 B 2.0} {A 0.5 B 0.5} {A 2.005 B 9} 1.0] \
             [sic::resarray::depths {A 1.0 B 2.0} {A 0.5 B 0.5} {A 1.995 B 9} 1.0]
    } -result {{A 2.0 B 0.0} {A 1.995 B 0.0}}

    test resarray-depths-2 {depths: the same groups with the values swapped: B gets 2.0, A 0} -body {
        sic::resarray::depths {A 2.0 B 1.0} {A 0.5 B 0.5} {A 9 B 9} 1.0
    } -result {A 0.0 B 2.0}

    test resarray-depths-3 {depths: a group missing from PINFRAC or ROOM, or a value not a number, is an error} -body {
        list [catch {sic::resarray::depths {A 1.0 B 2.0} {A 0.5} {A 9 B 9} 1.0}] \
             [catch {sic::resarray::depths {A 1.0 B 2.0} {A 0.5 B 0.5} {A 9} 1.0}] \
             [catch {sic::resarray::depths {A x B 2.0} {A 0.5 B 0.5} {A 9 B 9} 1.0}]
    } -result {1 1 1}

    # shapes_of PLAN LAYER: the rectangles of LAYER.
    proc shapes_of {p layer} {
        return [lmap s [dict get $p shapes] {expr {[lindex $s 0] eq $layer ? [lrange $s 1 4] : [continue]}}]
    }

    test resarray-wiring-sweep-1 {every sweep point: the groups' modelled wiring per unit lies within 0.01 ohm} -body {
        set bad {}
        foreach c $sweep {
            set v [dict values [dict get [sweep_plan $c] wiring]]
            set d [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
            if {$d > 0.01} { lappend bad "$c: [format %.4f $d] ohm" }
        }
        set bad
    } -result {}

    test resarray-wiring-gain-1 {res_gain: R1 and R2 modelled within 0.01 ohm per unit} -body {
        set w [dict get [sictest::resarray_plan {*}$gain] wiring]
        expr {abs([dict get $w R1] - [dict get $w R2]) <= 0.01}
    } -result 1

    test resarray-junction-1 {every sweep point: one via1 area per head of every non-dummy unit, all (ws - 0.06) x (trackw - 0.06) um} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set ws [sic::resarray::stubw 0.35]
            set want [format "%.3f %.3f" [expr {$ws - 0.06}] [expr {$sic::resarray::trackw - 0.06}]]
            set v [shapes_of $p via1]
            set sizes [lsort -unique [lmap r $v {format "%.3f %.3f" [expr {[lindex $r 2] - [lindex $r 0]}] [expr {[lindex $r 3] - [lindex $r 1]}]}]]
            set heads [expr {2 * [llength [lmap u [dict get $p seq] {expr {$u eq "D" ? [continue] : 1}}]]}]
            if {$sizes ne [list $want] || [llength $v] != $heads} { lappend bad "$c: [llength $v] via1 for $heads heads, sizes $sizes" }
        }
        set bad
    } -result {}

    # track_of PLAN NET: the metal2 rectangle under the label of NET.
    proc track_of {p net} {
        foreach l [concat [dict get $p labels] [dict get $p netlabels]] {
            if {[lindex $l end] ne $net} continue
            lassign $l - x0 y0 x1 y1
            foreach r [shapes_of $p metal2] {
                lassign $r a b c d
                if {$a <= $x0 && $x1 <= $c && $b <= $y0 && $y1 <= $d} { return $r }
            }
        }
        return {}
    }

    test resarray-pin-ends-1 {every sweep point: each G_A track and label start at x -1.0; each G_B track and label end at the row's end + 1.0} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set xright [sic::kit::snap [expr {[llength [dict get $p seq]] * [dict get $p pitch] - 0.48 + 1.0}]]
            foreach l [dict get $p labels] {
                set net [lindex $l end]
                set t [track_of $p $net]
                if {[string match *_A $net] && ([lindex $t 0] != -1.0 || [lindex $l 1] != -1.0)} {
                    lappend bad "$c $net: track $t, label [lrange $l 1 4]"
                }
                if {[string match *_B $net] && ([lindex $t 2] != $xright || [lindex $l 3] != $xright)} {
                    lappend bad "$c $net: track $t, label [lrange $l 1 4], edge $xright"
                }
            }
        }
        set bad
    } -result {}

    test resarray-bus-width-1 {res_gain: links trackw (1.0) wide; R1_A and R1_B, joining 3 strings, at least 3 x busw (4.8); R2_A, R2_B at least busw} -body {
        set p [sictest::resarray_plan {*}$gain]
        set out {}
        foreach net {R1_n0 R2_n0 R1_A R1_B R2_A R2_B} {
            lassign [track_of $p $net] x0 y0 x1 y1
            lappend out [expr {$y1 - $y0 >= [dict get {R1_n0 1.0 R2_n0 1.0 R1_A 4.8 R1_B 4.8 R2_A 1.6 R2_B 1.6} $net] - 1e-6}]
        }
        lappend out [format %.3f [expr {[lindex [track_of $p R1_n0] 3] - [lindex [track_of $p R1_n0] 1]}]]
    } -result {1 1 1 1 1 1 1.000}

    # --- pins ---

    test resarray-pins-1 {pins: G_A G_B per group in -groups order, then SUB} -body {
        list [dict get [plan] pins] \
            [dict get [sictest::resarray_plan -dev res_high_po_0p35 -groups {B 2 A 1 C 3 D 2}] pins]
    } -result {{R1_A R1_B R2_A R2_B SUB} {B_A B_B A_A A_B C_A C_B SUB}}

    # --- bad calls ---

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the option alone), the tcltest constraints.
    proc with {args} {
        variable ref
        return [dict merge $ref $args]
    }
    proc without {call args} { return [dict remove $call {*}$args] }
    variable badcalls [list \
        units-sum       {-units 23; the groups add up to 24} [with -units 23] \
            {{-units 23} {-groups {R1 2 R2 20 D 2}}} {} \
        dummies-odd     {D 3: dummies that do not split between the row ends} \
            [with -groups {R1 2 R2 19 D 3}] {{-groups {R1 2 R2 19 D 3}}} {} \
        centroid-odd    {centroid with R1 3 units} \
            [without [with -groups {R1 3 R2 20 D 2} -pattern centroid] -units] \
            {{-pattern centroid} {-groups {R1 3 R2 20 D 2}}} {} \
        dev-notres      {-dev nfet_g5v0d10v5, not a resistor} [with -dev nfet_g5v0d10v5] {{-dev nfet_g5v0d10v5}} {} \
        dev-nokit       {a device the kit lacks}            [with -dev nokit_res]    {{-dev nokit_res}} {} \
        l-below-min     {-l 0.5 below the minimum 0.51 um}  [with -l 0.5]            {{-l 0.5}}       {} \
        l-offgrid       {-l 0.513 off the 0.005 um grid}    [with -l 0.513]          {{-l 0.513}}     {} \
        l-exponent      {-l 1e0, not a plain decimal}       [with -l 1e0]            {{-l 1e0}}       {} \
        groups-zero     {a group of 0 units}  [with -groups {R1 0 R2 22 D 2}]   {{-groups {R1 0 R2 22 D 2}}} {} \
        groups-fraction {a group of 1.5 units} [with -groups {R1 1.5 R2 20.5 D 2}] {{-groups {R1 1.5 R2 20.5 D 2}}} {} \
        groups-repeat   {R1 named twice}      [with -groups {R1 2 R1 20 D 2}]   {{-groups {R1 2 R1 20 D 2}}} {} \
        groups-dummies  {only dummies}        [with -groups {D 24}]             {{-groups {D 24}}} {} \
        groups-odd-list {-groups with a name and no count} [with -groups {R1 2 R2}] {{-groups {R1 2 R2}}} {} \
        groups-octal    {-groups R2 020: 020 is not a decimal count} \
            [without [with -groups {R1 2 R2 020 D 2}] -units] {{-groups {R1 2 R2 020 D 2}}} {} \
        units-hex       {-units 0x18, not a decimal count} [with -units 0x18]   {{-units 0x18}} {} \
        connect-nogroup {-connect names R3, no group}      [with -connect {R3 series}] {{-connect {R3 series}}} {} \
        connect-dummy   {-connect names the dummies D}     [with -connect {D series}]  {{-connect {D series}}} {} \
        connect-4s-of-9 {-connect 4s on a group of 9} \
            [with -groups {R1 9 R2 13 D 2} -connect {R1 4s}] {{-connect {R1 4s}}} {} \
        connect-word    {-connect R1 chain, not a link word} [with -connect {R1 chain}] {{-connect {R1 chain}}} {} \
        connect-0s      {-connect R1 0s}                   [with -connect {R1 0s}]   {{-connect {R1 0s}}} {} \
        connect-repeat  {-connect names R1 twice}          [with -connect {R1 series R1 parallel}] \
            {{-connect {R1 series R1 parallel}}} {} \
        pattern-unknown {an unknown pattern spiral}        [with -pattern spiral]    {{-pattern spiral}} {} \
        interdigit-spread {interdigit A 1 B 1 C 1: groups 2 unit pitches apart} \
            [without [with -groups {A 1 B 1 C 1 D 2}] -units] \
            {{-pattern interdigit} {use -pattern} {centroid {}} {2 pitches}} {} \
    ]

    variable outdir0 [sic::outdir]

    foreach {name what args checks cons} $badcalls {
        test resarray-call-$name-1 "$what: error names [join $checks {, }]; no file" -constraints $cons -body {
            set dir [sictest::tmpdir resarray-calls]
            sic::outdir $dir
            set rc [catch {sic::resarray {*}$args} msg]
            sictest::bad_call $rc $msg $checks $dir
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test resarray-call-tclsh-good-1 {the reference call in tclsh: NAME.spice and NAME.sym, no .mag} -body {
        set dir [sictest::tmpdir resarray-calls]
        sic::outdir $dir
        set rc [catch {sic::resarray {*}$ref} msg]
        list $rc $msg [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result [list 0 $drawnref [list $drawnref.spice $drawnref.sym]]

    # --- Magic run: the bad calls, the three cells drawn ---

    variable magic {}
    proc magic {} {
        variable magic
        variable badcalls
        variable drawn
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir resarray-magic]
        set body ""
        foreach {name what args checks cons} $badcalls {
            set dir [file join $root bad $name]
            append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::resarray $args} msg\]\n"
            append body "    sictest_out bad-$name \[list \$rc \$msg\]\n"
        }
        set dir [file join $root cells]
        append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
        foreach {name call strings} $drawn {
            append body "    sictest_out cell-$name \[sic::resarray $call\]\n"
        }
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        dict set magic cells $dir
        return $magic
    }

    # view NAME EXT: the text of the drawn NAME.EXT.
    proc view {name ext} {
        return [sictest::read [file join [dict get [magic] cells] $name.$ext]]
    }

    test resarray-call-tclsh-good-2 {the reference call in tclsh writes the .spice and .sym that Magic writes} -body {
        set dir [sictest::tmpdir resarray-calls]
        sic::outdir $dir
        sic::resarray {*}$ref
        lmap ext {spice sym} {
            expr {[sictest::read [file join $dir $drawnref.$ext]] eq [view $drawnref $ext]}
        }
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1}

    # call NAME: the call that drew NAME.
    proc call {name} {
        variable drawn
        foreach {n c s} $drawn { if {$n eq $name} { return $c } }
        error "no drawn cell $name"
    }

    # walk LINES: per active group, the lengths of its strings from G_A to G_B, over
    # the X lines LINES (sictest::spice_x) of a resistor netlist.
    proc walk {lines groups} {
        set devs [lmap d $lines {list [dict get $d name] {*}[lrange [dict get $d nodes] 0 1]}]
        set out {}
        foreach grp [dict keys [active $groups]] {
            set s [sictest::strings $devs ${grp}_A ${grp}_B]
            set n [lmap x $s {llength $x}]
            lappend out $grp [expr {[llength $n] == 1 ? [lindex $n 0] : $n}]
        }
        return $out
    }

    foreach {name what args checks cons} $badcalls {
        test resarray-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no file" -constraints $cons -body {
            lassign [dict get [magic] bad-$name] rc msg
            sictest::bad_call $rc $msg $checks [file join [dict get [magic] root] bad $name]
        } -result {}
    }

    test resarray-mag-files-1 {in Magic, the three calls return their names and write .mag .spice .sym} -body {
        set bad {}
        set listing [sictest::listing [dict get [magic] cells]]
        foreach {name call strings} $drawn {
            if {[dict get [magic] cell-$name] ne $name} { lappend bad "$name: returned [dict get [magic] cell-$name]" }
            foreach ext {mag spice sym} {
                if {"$name.$ext" ni $listing} { lappend bad "$name.$ext missing" }
            }
        }
        list $bad [llength $listing]
    } -result {{} 9}

    foreach {name call strings} $drawn {
        # the plan's pins; a plan that fails makes the test fail, not the file
        if {[catch {dict get [sictest::resarray_plan {*}$call] pins} pins]} { set pins "plan error: $pins" }
        test resarray-mag-pins-$name-1 "$name: .mag ports, .spice pins, .sym pins, plan pins: $pins" -body {
            set p [dict get [sictest::resarray_plan {*}$call] pins]
            list [sictest::mag_pins [view $name mag]] [sictest::spice_pins [view $name spice]] \
                [sictest::sym_pins [view $name sym]] $p
        } -result [lrepeat 4 $pins]
    }

    test resarray-mag-pins-2 {reference: the pins are R1_A R1_B R2_A R2_B SUB} -body {
        sictest::spice_pins [view $drawnref spice]
    } -result {R1_A R1_B R2_A R2_B SUB}

    test resarray-mag-ports-1 {port indices 1..n without gap; SUB use ground, every other port signal} -body {
        set bad {}
        foreach {name call strings} $drawn {
            set ports [sictest::mag_ports [view $name mag]]
            set idx [lsort -integer [dict keys $ports]]
            set want {}
            for {set i 1} {$i <= [dict size $ports]} {incr i} { lappend want $i }
            if {$idx ne $want} { lappend bad "$name: indices $idx" }
            dict for {i p} $ports {
                set use [expr {[lindex $p 0] eq "SUB" ? "ground" : "signal"}]
                if {[lindex $p end] ne $use} { lappend bad "$name [lindex $p 0]: use [lindex $p end]" }
            }
        }
        set bad
    } -result {}

    test resarray-spice-lines-1 {drawn .spice: one X line per unit in row order, group of the row, ends then SUB, model, W = w, L = -l} -body {
        set bad {}
        foreach {name call strings} $drawn {
            set o [sic::resarray_options $call]
            set p [sic::resarray_plan $o]
            set d [dict get $sic::kit::res [dict get $o dev]]
            set lines [sictest::spice_x [view $name spice]]
            if {[llength $lines] != [llength [dict get $p seq]]} {
                lappend bad "$name: [llength $lines] lines, [llength [dict get $p seq]] units"
            }
            set k 0
            foreach x $lines {
                set grp [lindex [dict get $p seq] $k]
                set nodes [dict get $x nodes]
                set pr [dict get $x params]
                if {[dict get $x name] ne "X${grp}_$k" || [llength $nodes] != 3 || [lindex $nodes 2] ne "SUB"
                        || [dict get $x model] ne [dict get $d model]
                        || abs([dict get $pr w] - [dict get $d w]) > 1e-9
                        || abs([dict get $pr l] - [dict get $o l]) > 1e-9} {
                    lappend bad "$name line $k: [dict get $x name] $nodes [dict get $x model] $pr"
                }
                incr k
            }
        }
        set bad
    } -result {}

    test resarray-spice-walk-1 {drawn .spice: the lines chain each group from G_A to G_B (string lengths per group)} -body {
        set out {}
        foreach {name call strings} $drawn {
            set g [dict get [sic::resarray_options $call] groups]
            lappend out [expr {[walk [sictest::spice_x [view $name spice]] $g] eq $strings}]
        }
        set out
    } -result {1 1 1}

    test resarray-spice-walk-2 {drawn .spice: every string walks its units in row order and the group's units are all walked} -body {
        set bad {}
        foreach {name call strings} $drawn {
            set lines [sictest::spice_x [view $name spice]]
            set devs [lmap d $lines {list [dict get $d name] {*}[lrange [dict get $d nodes] 0 1]}]
            dict for {grp n} [active [dict get [sic::resarray_options $call] groups]] {
                set walked {}
                foreach s [sictest::strings $devs ${grp}_A ${grp}_B] {
                    lappend walked {*}[lmap x $s {lindex [split $x _] end}]
                }
                set mine [lmap d $lines {
                    expr {[string match "X${grp}_*" [dict get $d name]] ? [lindex [split [dict get $d name] _] end] : [continue]}
                }]
                if {$walked ne $mine} { lappend bad "$name $grp: walked $walked, lines $mine" }
            }
        }
        set bad
    } -result {}

    test resarray-spice-dummies-1 {drawn .spice: every dummy line has both ends and the body on SUB} -body {
        set out {}
        foreach {name call strings} $drawn {
            foreach x [sictest::spice_x [view $name spice]] {
                if {[string match XD_* [dict get $x name]]} { lappend out [dict get $x nodes] }
            }
        }
        lsort -unique $out
    } -result {{SUB SUB SUB}}

    test resarray-mag-body-1 {drawn .mag: one ppolyres rectangle per unit, w wide and -l - 0.16 um long (1e-6 um)} -body {
        set bad {}
        foreach {name call strings} $drawn {
            set o [sic::resarray_options $call]
            set w [dict get $sic::kit::res [dict get $o dev] w]
            set r [sictest::mag_rects [view $name mag] ppolyres]
            if {[llength $r] != [dict get $o units]} { lappend bad "$name: [llength $r] bodies" }
            foreach b $r {
                lassign $b x0 y0 x1 y1
                if {abs($x1 - $x0 - $w) > 1e-6 || abs($y1 - $y0 - ([dict get $o l] - 0.16)) > 1e-6} {
                    lappend bad "$name: body $b"
                }
            }
        }
        set bad
    } -result {}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::resarraytest
