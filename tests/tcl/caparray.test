# Tests of sic::caparray (lib/caparray.tcl sic::caparray_options, sic::plan::centrogrid,
# sic::caparray_plan, sic::caparray): unit counts per group, the point-symmetric
# grid, each group's centroid on the grid centre, dummies on the edge, the default
# row count, the plates, the pins and units of the three views, and bad calls (a Tcl
# error naming the option and the value, no file in the outdir).
# caparray-* plan tests run in tclsh. caparray-magic-* and caparray-mag-* draw in one
# Magic run (temporary folder). Without magic on PATH they fail. The extracted cells
# are compared with their .spice by the sign-off's LVS, not here.
# Reference call (lib/points.tcl):
#   sic::caparray -dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}
#
# Drawn cells (folder cells/):
#   caparray_cap_mim_m3_1_10x10_C_4_D_2_r1   the reference call (default name)
#   cap_small    -unit 4x4 -groups {A 2 B 2 D 4}               (1 x 8)
#   cap_large    -unit 5x5 -groups {A 4 B 4 C 8 D 20}          (6 x 6)

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::caparraytest {
    namespace import ::tcltest::*

    variable ref {-dev cap_mim_m3_1 -unit 10x10 -groups {C 4 D 2}}
    variable refname caparray_cap_mim_m3_1_10x10_C_4_D_2_r1
    # the name the library builds for the reference call (caparray-name-1 checks it)
    variable drawnref [dict get [sic::caparray_options $ref] name]
    variable small {-dev cap_mim_m3_1 -unit 4x4 -groups {A 2 B 2 D 4} -name cap_small}
    variable large {-dev cap_mim_m3_1 -unit 5x5 -groups {A 4 B 4 C 8 D 20} -name cap_large}

    # The drawn cells: name, call.
    variable drawn [list $drawnref $ref cap_small $small cap_large $large]

    # count LIST X: how many times X is in LIST.
    proc count {list x} { return [llength [lsearch -all -exact $list $x]] }

    # active GROUPS: the groups without the dummies D.
    proc active {g} { return [dict remove $g D] }

    # The group sets and row counts ({}: the default) the sweeps cover. The four sets
    # with one odd count have an odd grid whose centre cell that group takes.
    # -rows 3 of {A 4 B 4 C 8 D 20} (3 x 12) is in caparray-dummies-edge-3.
    variable sweep {
        {{C 4 D 2} {}}               {{A 2 B 2 D 4} {}}          {{A 4 B 4 C 8 D 20} {}}
        {{A 4 B 4 C 8 D 20} 4}       {{A 8 B 8 D 20} 6}          {{A 2 B 6 D 4} {}}
        {{C 16} {}}                  {{A 2 B 2 C 2 E 2 D 8} {}}  {{A 6 B 6} 2}
        {{A 2 B 2} 4}                {{A 2 B 2 D 2} 6}           {{A 1 B 2 D 2} {}}
        {{A 1 B 4 C 2 D 2} {}}       {{A 1 B 4 C 4 D 16} 5}      {{A 3 B 4 C 8 D 10} {}}
    }

    # sweep_plan C: the plan of sweep point C (cap_mim_m3_1, -unit 5x5).
    proc sweep_plan {c} {
        lassign $c g r
        return [sictest::caparray_plan -dev cap_mim_m3_1 -unit 5x5 -groups $g -rows $r -name sweep]
    }

    # at PLAN R C: the group of the cell in row R (0 at the bottom), column C.
    proc at {p r c} { return [lindex [dict get $p cells] [expr {$r * [dict get $p cols] + $c}]] }

    # ring P R C: true when cell R C lies in the outer ring of the grid.
    proc ring {p r c} {
        return [expr {$r == 0 || $r == [dict get $p rows] - 1 || $c == 0 || $c == [dict get $p cols] - 1}]
    }

    # edge_problems PLAN GROUPS: dummies off the edge. In a grid of 2 rows and 2
    # columns or more every D lies in the outer ring, and the ring is all D when D
    # fills it; in a one-row (one-column) grid the D cells are the D/2 cells at each end.
    proc edge_problems {p g} {
        set rows [dict get $p rows]; set cols [dict get $p cols]
        set cells [dict get $p cells]
        set nd [expr {[dict exists $g D] ? [dict get $g D] : 0}]
        set bad {}
        if {$rows == 1 || $cols == 1} {
            set n [llength $cells]
            set want {}
            for {set i 0} {$i < $nd / 2} {incr i} { lappend want $i }
            for {set i [expr {$n - $nd / 2}]} {$i < $n} {incr i} { lappend want $i }
            set got [lsearch -all -exact $cells D]
            if {$got ne $want} { lappend bad "D at $got, not $want" }
            return $bad
        }
        set nring [expr {2 * $rows + 2 * $cols - 4}]
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                set k [at $p $r $c]
                if {$k eq "D" && ![ring $p $r $c]} { lappend bad "D at row $r column $c, inside the ring" }
                if {$k ne "D" && [ring $p $r $c] && $nd >= $nring} { lappend bad "$k at row $r column $c, in a ring D fills" }
            }
        }
        return $bad
    }

    # plates PLAN: the mimcap rectangles {x0 y0 x1 y1}, row by row from the bottom,
    # left to right.
    proc plates {p} {
        set out {}
        foreach s [dict get $p shapes] {
            if {[lindex $s 0] eq "mimcap"} { lappend out [lrange $s 1 4] }
        }
        return [lsort -real -index 1 [lsort -real -index 0 $out]]
    }

    # --- options (tclsh) ---

    test caparray-name-1 {reference call: default name caparray_cap_mim_m3_1_10x10_C_4_D_2_r1} -body {
        set drawnref
    } -result $refname

    test caparray-name-2 {-unit 4.5x5 without -name: the point becomes p} -body {
        dict get [sic::caparray_options {-dev cap_mim_m3_1 -unit 4.5x5 -groups {A 2 B 2}}] name
    } -result caparray_cap_mim_m3_1_4p5x5_A_2_B_2_r1

    # The default name holds every option that changes the drawing (the group counts
    # and -rows too), so calls that draw different cells never share a name.
    test caparray-name-3 {calls that differ only in the group counts, or only in -rows, get different default names} -body {
        lmap {a b} {
            {-groups {C 4 D 2}} {-groups {C 8 D 2}}
            {-groups {C 4 D 2} -rows 1} {-groups {C 4 D 2} -rows 2}
        } {
            expr {[dict get [sic::caparray_options [concat {-dev cap_mim_m3_1 -unit 10x10} $a]] name]
                ne [dict get [sic::caparray_options [concat {-dev cap_mim_m3_1 -unit 10x10} $b]] name]}
        }
    } -result {1 1}

    test caparray-rows-1 {default -rows: 1 up to 8 units; above 8 the divisor nearest the square root} -body {
        lmap g {{C 4 D 2} {C 8} {C 9} {C 10} {C 12} {C 18} {C 20} {C 36} {C 40} {C 11 D 2}} {
            set o [sic::caparray_options [list -dev cap_mim_m3_1 -unit 5x5 -groups $g]]
            list [tcl::mathop::+ {*}[dict values $g]] [dict get $o rows]
        }
    } -result {{6 1} {8 1} {9 3} {10 2} {12 3} {18 3} {20 4} {36 6} {40 5} {13 1}}

    test caparray-rows-2 {-rows given: the grid has that many rows} -body {
        set p [sictest::caparray_plan {*}$large -rows 4]
        list [dict get $p rows] [dict get $p cols]
    } -result {4 9}

    # --- counts and the grid ---

    test caparray-counts-1 {each group has its count of cells; rows x columns = the sum of -groups} -body {
        set bad {}
        foreach c $sweep {
            set g [lindex $c 0]
            set p [sweep_plan $c]
            set cells [dict get $p cells]
            set got [lmap k [dict keys $g] {count $cells $k}]
            set total [tcl::mathop::+ {*}[dict values $g]]
            if {$got ne [dict values $g] || [llength $cells] != $total
                    || [dict get $p rows] * [dict get $p cols] != $total} {
                lappend bad "$c: counts $got, [dict get $p rows] x [dict get $p cols]"
            }
        }
        set bad
    } -result {}

    test caparray-symmetric-1 {every cell and its mirror through the grid centre hold the same group} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set rows [dict get $p rows]; set cols [dict get $p cols]
            for {set r 0} {$r < $rows} {incr r} {
                for {set k 0} {$k < $cols} {incr k} {
                    set a [at $p $r $k]
                    set b [at $p [expr {$rows - 1 - $r}] [expr {$cols - 1 - $k}]]
                    if {$a ne $b} { lappend bad "$c: row $r column $k $a, mirror $b" }
                }
            }
        }
        set bad
    } -result {}

    test caparray-centroid-1 {each group's mean row and column equal the grid centre (1e-9)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set rows [dict get $p rows]; set cols [dict get $p cols]
            foreach k [dict keys [lindex $c 0]] {
                set sr 0.0; set sc 0.0; set n 0
                for {set r 0} {$r < $rows} {incr r} {
                    for {set q 0} {$q < $cols} {incr q} {
                        if {[at $p $r $q] eq $k} { set sr [expr {$sr + $r}]; set sc [expr {$sc + $q}]; incr n }
                    }
                }
                if {abs($sr / $n - ($rows - 1) / 2.0) > 1e-9 || abs($sc / $n - ($cols - 1) / 2.0) > 1e-9} {
                    lappend bad "$c group $k: mean row [expr {$sr / $n}], column [expr {$sc / $n}]"
                }
            }
        }
        set bad
    } -result {}

    test caparray-centroid-2 {the plates: each group's mean plate centre equals the centre of the plates' bounding box (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set pl [plates $p]
            set xs [concat {*}[lmap r $pl {list [lindex $r 0] [lindex $r 2]}]]
            set ys [concat {*}[lmap r $pl {list [lindex $r 1] [lindex $r 3]}]]
            set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
            foreach k [dict keys [lindex $c 0]] {
                set mx 0.0; set my 0.0; set n 0
                foreach r $pl g [dict get $p cells] {
                    if {$g ne $k} continue
                    lassign $r x0 y0 x1 y1
                    set mx [expr {$mx + ($x0 + $x1) / 2.0}]; set my [expr {$my + ($y0 + $y1) / 2.0}]; incr n
                }
                if {abs($mx / $n - $cx) > 1e-6 || abs($my / $n - $cy) > 1e-6} {
                    lappend bad "$c group $k: [expr {$mx / $n}] [expr {$my / $n}], centre $cx $cy"
                }
            }
        }
        set bad
    } -result {}

    test caparray-centre-odd-1 {a group of odd count takes the centre cell of its odd grid} -body {
        lmap c $sweep {
            set g [lindex $c 0]
            set odd [dict keys [dict filter $g script {k n} {expr {$n % 2}}]]
            if {![llength $odd]} continue
            set cells [dict get [sweep_plan $c] cells]
            list $odd [lindex $cells [expr {[llength $cells] / 2}]]
        }
    } -result {{A A} {A A} {A A} {A A}}

    test caparray-dummies-edge-1 {dummies on the edge: in the outer ring (one row or column: D/2 at each end)} -body {
        set bad {}
        foreach c $sweep {
            foreach e [edge_problems [sweep_plan $c] [lindex $c 0]] { lappend bad "$c: $e" }
        }
        set bad
    } -result {}

    test caparray-dummies-edge-2 {cap_large (6 x 6, D 20): the D cells are the outer ring, 20 cells} -body {
        set p [sictest::caparray_plan {*}$large]
        set inring {}; set d {}
        for {set r 0} {$r < 6} {incr r} {
            for {set c 0} {$c < 6} {incr c} {
                if {[ring $p $r $c]} { lappend inring "$r $c" }
                if {[at $p $r $c] eq "D"} { lappend d "$r $c" }
            }
        }
        list [llength $d] [expr {$d eq $inring}]
    } -result {20 1}

    # sic::plan::centrogrid ranks the cell pairs by their ring, min(r, rows-1-r, c,
    # cols-1-c), outer rings first: in a grid much wider than high the dummies still
    # fill the outer ring (3 x 12, ring of 26 cells, 20 dummies).
    test caparray-dummies-edge-3 {-rows 3 of {A 4 B 4 C 8 D 20} (3 x 12): every D in the outer ring} -body {
        edge_problems [sictest::caparray_plan {*}$large -rows 3] [dict get $large -groups]
    } -result {}

    test caparray-ref-1 {reference call: one row, D C C C C D} -body {
        set p [sictest::caparray_plan {*}$ref]
        list [dict get $p rows] [dict get $p cols] [dict get $p cells]
    } -result {1 6 {D C C C C D}}

    test caparray-ref-2 {cap_small: one row, D D B A A B D D} -body {
        dict get [sictest::caparray_plan {*}$small] cells
    } -result {D D B A A B D D}

    # --- plates, pins, units (plan) ---

    test caparray-plates-1 {one W x L plate per cell, in rows and columns of equal pitch (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set pl [plates $p]
            if {[llength $pl] != [llength [dict get $p cells]]} { lappend bad "$c: [llength $pl] plates"; continue }
            set x0s [lsort -unique -real [lmap r $pl {lindex $r 0}]]
            set y0s [lsort -unique -real [lmap r $pl {lindex $r 1}]]
            if {[llength $x0s] != [dict get $p cols] || [llength $y0s] != [dict get $p rows]} {
                lappend bad "$c: [llength $x0s] columns, [llength $y0s] rows"
            }
            foreach v0s [list $x0s $y0s] {
                for {set i 1} {$i < [llength $v0s] - 1} {incr i} {
                    set d0 [expr {[lindex $v0s 1] - [lindex $v0s 0]}]
                    if {abs([lindex $v0s $i+1] - [lindex $v0s $i] - $d0) > 1e-6} { lappend bad "$c: pitch $v0s" }
                }
            }
            foreach r $pl {
                lassign $r x0 y0 x1 y1
                if {abs($x1 - $x0 - 5) > 1e-6 || abs($y1 - $y0 - 5) > 1e-6} { lappend bad "$c: plate $r" }
            }
        }
        set bad
    } -result {}

    test caparray-pins-1 {pins: one per group in -groups order, then BOT} -body {
        lmap g {{C 4 D 2} {A 4 B 4 C 8 D 20} {B 2 A 2 D 4} {E 2 D 2 A 2}} {
            dict get [sictest::caparray_plan -dev cap_mim_m3_1 -unit 5x5 -groups $g] pins
        }
    } -result {{C BOT} {A B C BOT} {B A BOT} {E A BOT}}

    test caparray-units-1 {plan units, one per cell in row-major order: {group group BOT}; a dummy {D BOT BOT}} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            foreach u [dict get $p units] k [dict get $p cells] {
                set want [expr {$k eq "D" ? {D BOT BOT} : [list $k $k BOT]}]
                if {$u ne $want} { lappend bad "$c: $u for cell $k" }
            }
        }
        set bad
    } -result {}

    # --- bad calls ---

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the option alone), the tcltest constraints.
    proc with {args} {
        variable ref
        return [dict merge $ref $args]
    }
    variable badcalls [list \
        unit-zero       {-unit 0x10: a side of 0}            [with -unit 0x10]      {{-unit 0x10}}      {} \
        unit-one-side   {-unit 10: one side only}            [with -unit 10]        {{-unit 10}}        {} \
        unit-above      {-unit 40x10: a side above 30 um}    [with -unit 40x10]     {{-unit 40x10}}     {} \
        unit-below      {-unit 1.5x10: a side below the minimum} [with -unit 1.5x10] {{-unit 1.5x10}}    {} \
        unit-offgrid    {-unit 10x10.003: off the 0.005 um grid} [with -unit 10x10.003] {{-unit 10x10.003}} {} \
        unit-exponent   {-unit 1e1x10, not plain decimals}   [with -unit 1e1x10]    {{-unit 1e1x10}}    {} \
        groups-two-odd  {two groups of odd count, A 1 and B 3} [with -groups {A 1 B 3 D 2}] {{-groups {A 1 B 3 D 2}}} {} \
        groups-zero     {a group of 0 units}                 [with -groups {C 0 D 2}] {{-groups {C 0 D 2}}} {} \
        groups-repeat   {C named twice}                      [with -groups {C 2 C 2 D 2}] {{-groups {C 2 C 2 D 2}}} {} \
        groups-bot      {a group named BOT, the bottom plate pin} [with -groups {BOT 4 D 2}] {{-groups {BOT 4 D 2}}} {} \
        groups-dummies  {only dummies}                       [with -groups {D 6}]   {{-groups {D 6}}}   {} \
        groups-octal    {-groups C 010: 010 is not a decimal count} [with -groups {C 010 D 2}] {{-groups {C 010 D 2}}} {} \
        dummies-odd     {D 1: the dummy takes the centre cell} [with -groups {C 4 D 1}] {{-groups {C 4 D 1}}} {} \
        rows-nodivide   {-rows 4 does not divide 6 units}    [with -rows 4]         {{-rows 4}}         {} \
        rows-zero       {-rows 0}                            [with -rows 0]         {{-rows 0}}         {} \
        dev-m3-2        {-dev cap_mim_m3_2, not drawn by sicmatch} [with -dev cap_mim_m3_2] {{-dev cap_mim_m3_2}} {} \
        dev-notmim      {-dev nfet_g5v0d10v5, not a MIM}     [with -dev nfet_g5v0d10v5] {{-dev nfet_g5v0d10v5}} {} \
        dev-nokit       {a device the kit lacks}             [with -dev nokit_cap]  {{-dev nokit_cap}}  {} \
    ]

    variable outdir0 [sic::outdir]

    foreach {name what args checks cons} $badcalls {
        test caparray-call-$name-1 "$what: error names [join $checks {, }]; no file" -constraints $cons -body {
            set dir [sictest::tmpdir caparray-calls]
            sic::outdir $dir
            set rc [catch {sic::caparray {*}$args} msg]
            sictest::bad_call $rc $msg $checks $dir
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test caparray-call-tclsh-good-1 {the reference call in tclsh: NAME.spice and NAME.sym, no .mag} -body {
        set dir [sictest::tmpdir caparray-calls]
        sic::outdir $dir
        set rc [catch {sic::caparray {*}$ref} msg]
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
        set root [sictest::tmpdir caparray-magic]
        set body ""
        foreach {name what args checks cons} $badcalls {
            set dir [file join $root bad $name]
            append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::caparray $args} msg\]\n"
            append body "    sictest_out bad-$name \[list \$rc \$msg\]\n"
        }
        set dir [file join $root cells]
        append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
        foreach {name call} $drawn {
            append body "    sictest_out cell-$name \[sic::caparray $call\]\n"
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

    test caparray-call-tclsh-good-2 {the reference call in tclsh writes the .spice and .sym that Magic writes} -body {
        set dir [sictest::tmpdir caparray-calls]
        sic::outdir $dir
        sic::caparray {*}$ref
        lmap ext {spice sym} {
            expr {[sictest::read [file join $dir $drawnref.$ext]] eq [view $drawnref $ext]}
        }
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1}

    # tops LINES: the top-plate net of each X line, counted: dict net -> lines.
    proc tops {lines} {
        set out [dict create]
        foreach x $lines { dict incr out [lindex [dict get $x nodes] 0] }
        return [lsort -stride 2 -index 0 $out]
    }

    # want_tops CALL: the lines per top-plate net a call's netlist holds: each group's
    # count on its pin, the dummies' count on BOT.
    proc want_tops {call} {
        set g [dict get [sic::caparray_options $call] groups]
        set out [active $g]
        if {[dict exists $g D]} { dict set out BOT [dict get $g D] }
        return [lsort -stride 2 -index 0 $out]
    }

    foreach {name what args checks cons} $badcalls {
        test caparray-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no file" -constraints $cons -body {
            lassign [dict get [magic] bad-$name] rc msg
            sictest::bad_call $rc $msg $checks [file join [dict get [magic] root] bad $name]
        } -result {}
    }

    test caparray-mag-files-1 {in Magic, the three calls return their names and write .mag .spice .sym} -body {
        set bad {}
        set listing [sictest::listing [dict get [magic] cells]]
        foreach {name call} $drawn {
            if {[dict get [magic] cell-$name] ne $name} { lappend bad "$name: returned [dict get [magic] cell-$name]" }
            foreach ext {mag spice sym} {
                if {"$name.$ext" ni $listing} { lappend bad "$name.$ext missing" }
            }
        }
        list $bad [llength $listing]
    } -result {{} 9}

    foreach {name call} $drawn {
        # the plan's pins; a plan that fails makes the test fail, not the file
        if {[catch {dict get [sictest::caparray_plan {*}$call] pins} pins]} { set pins "plan error: $pins" }
        test caparray-mag-pins-$name-1 "$name: .mag ports, .spice pins, .sym pins, plan pins: $pins" -body {
            list [sictest::mag_pins [view $name mag]] [sictest::spice_pins [view $name spice]] \
                [sictest::sym_pins [view $name sym]] [dict get [sictest::caparray_plan {*}$call] pins]
        } -result [lrepeat 4 $pins]
    }

    test caparray-mag-pins-2 {reference: the pins are C BOT; cap_large: A B C BOT} -body {
        list [sictest::spice_pins [view $drawnref spice]] [sictest::spice_pins [view cap_large spice]]
    } -result {{C BOT} {A B C BOT}}

    test caparray-mag-ports-1 {port indices 1..n without gap or repeat} -body {
        lmap {name call} $drawn {
            set ports [sictest::mag_ports [view $name mag]]
            set want {}
            for {set i 1} {$i <= [llength [dict get [sictest::caparray_plan {*}$call] pins]]} {incr i} { lappend want $i }
            expr {[lsort -integer [dict keys $ports]] eq $want}
        }
    } -result {1 1 1}

    test caparray-spice-units-1 {drawn .spice: one X line per cell in row-major order: top plate on the group's pin (dummy: BOT), bottom on BOT, W L of -unit} -body {
        set bad {}
        foreach {name call} $drawn {
            set o [sic::caparray_options $call]
            set p [sic::caparray_plan $o]
            set model [dict get $sic::kit::mim [dict get $o dev] model]
            set lines [sictest::spice_x [view $name spice]]
            if {[llength $lines] != [llength [dict get $p cells]]} {
                lappend bad "$name: [llength $lines] lines, [llength [dict get $p cells]] cells"
            }
            foreach x $lines k [dict get $p cells] {
                set want [list [expr {$k eq "D" ? "BOT" : $k}] BOT]
                set pr [dict get $x params]
                if {[dict get $x nodes] ne $want || [dict get $x model] ne $model
                        || abs([dict get $pr w] - [dict get $o W]) > 1e-9 || abs([dict get $pr l] - [dict get $o L]) > 1e-9} {
                    lappend bad "$name cell $k: [dict get $x name] [dict get $x nodes] [dict get $x model] $pr"
                }
            }
        }
        set bad
    } -result {}

    test caparray-spice-units-2 {drawn .spice: lines per top-plate net = the group counts, the dummies on BOT} -body {
        lmap {name call} $drawn { expr {[tops [sictest::spice_x [view $name spice]]] eq [want_tops $call]} }
    } -result {1 1 1}

    test caparray-spice-units-3 {cap_large .spice: A 4, B 4, C 8, BOT 20} -body {
        tops [sictest::spice_x [view cap_large spice]]
    } -result {A 4 B 4 BOT 20 C 8}

    test caparray-mag-units-1 {drawn .mag: one mimcapcontact rectangle per unit; mimcap and mimcapcontact cover units x W x L um2 (1e-6)} -body {
        set bad {}
        foreach {name call} $drawn {
            set o [sic::caparray_options $call]
            set text [view $name mag]
            set n [tcl::mathop::+ {*}[dict values [dict get $o groups]]]
            set cont [sictest::mag_rects $text mimcapcontact]
            if {[llength $cont] != $n} { lappend bad "$name: [llength $cont] contacts, $n units" }
            set area 0.0
            foreach b [concat [sictest::mag_rects $text mimcap] $cont] {
                lassign $b x0 y0 x1 y1
                set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
            }
            set want [expr {$n * [dict get $o W] * [dict get $o L]}]
            if {abs($area - $want) > 1e-6} { lappend bad "$name: plate area $area um2, not $want" }
        }
        set bad
    } -result {}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::caparraytest
