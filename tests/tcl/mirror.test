# Tests of sic::mirror (lib/pair.tcl sic::mirror_options, sic::mirror_plan; lib/plan.tcl
# sic::plan::letters, interleave, mirrored, spread, branches, strips): finger counts
# per branch, the three patterns (interdigit: every two branches within one finger
# pitch in the drawn row, or refused), the device lines, the pins of the three
# views, the default name, and bad calls (a Tcl error naming the option and the
# value, no file in the outdir).
# mirror-* plan tests run in tclsh. mirror-mag-* and mirror-magic-* draw in one Magic
# run (temporary folder); without magic on PATH they fail.
# Reference call (lib/points.tcl):
#   sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname [file normalize [info script]]] netshapes.tcl]

namespace eval sictest::mirrortest {
    namespace import ::tcltest::*

    variable ref {-dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid}
    variable refname mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
    # the name the library builds for the reference call (mirror-name-1 checks it)
    variable drawnref [dict get [sic::mirror_options $ref] name]
    variable small {-dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small}

    # plan ARGS: the plan of the reference call, ARGS added or replacing its options.
    proc plan {args} {
        variable ref
        return [sictest::mirror_plan {*}[dict merge $ref $args]]
    }

    # active PLAN: the finger letters without the dummies (D).
    proc active {p} { lmap l [dict get $p letters] {expr {$l eq "D" ? [continue] : $l}} }

    # nets PLAN: the strip nets, left to right.
    proc nets {p} { lmap s [dict get $p strips] {dict get $s net} }

    # count LIST X: how many times X is in LIST.
    proc count {list x} { return [llength [lsearch -all -exact $list $x]] }

    # spice ARGS: the .spice text sic::mirror ARGS writes (built in tclsh).
    proc spice {args} {
        set o [sic::mirror_options $args]
        set p [sic::mirror_plan $o]
        return [sic::views::spice [dict get $o name] [dict get $p pins] [dict get $p devices] \
            [dict get $p model] [dict get $o w] [dict get $o l] "sic::mirror $args"]
    }

    # The ratios, fingers per unit, patterns and dummy counts the sweeps cover.
    # Centroid points with an odd finger count in a branch are left out (they are a
    # bad call, mirror-call-centroid-odd-1). Interdigit points listed in `refused` are
    # left out: their rows leave two branches more than one finger pitch apart, and
    # the planner refuses them (mirror-interdigit-refused-1).
    variable ratios {{1 1} {1 2} {1 3} {2 3} {1 1 4} {3 1 2} {1 2 4 8} {1 1 1 1 7}
        {2 2 2} {3 3 3} {4 4 4} {2 4 2} {5 3 1} {1 3 5}}
    # {ratio nf} of the refused interdigit points. Those marked * have a unit order
    # within one finger pitch by unit index (mirror-interdigit-order-1 finds it); the
    # planner's two rows (in proportion, mirrored) and the drawn row's diffusion
    # breaks leave them past the limit.
    variable refused {
        {{1 1} 2} {{1 1} 4}
        {{1 3} 1} {{1 3} 2} {{1 3} 4}
        {{1 1 4} 1} {{1 1 4} 2} {{1 1 4} 4}
        {{3 1 2} 2} {{3 1 2} 4}
        {{1 1 1 1 7} 1} {{1 1 1 1 7} 2} {{1 1 1 1 7} 4}
        {{3 3 3} 2} {{3 3 3} 4}
        {{5 3 1} 2} {{5 3 1} 4}
        {{1 3 5} 2} {{1 3 5} 4}
    }
    # * : by unit index, an order exists within one finger pitch
    variable ordered {{{1 3} 1} {{1 1 4} 1} {{3 3 3} 2} {{3 3 3} 4} {{5 3 1} 2} {{5 3 1} 4}
        {{1 3 5} 2} {{1 3 5} 4}}
    variable sweep {}
    foreach r $ratios {
        foreach nf {1 2 4} {
            foreach pat {centroid interdigit sidebyside} {
                foreach nd {0 1 2} {
                    if {$pat eq "centroid" && [llength [lmap v $r {expr {$v * $nf % 2 ? $v : [continue]}}]]} {
                        continue
                    }
                    if {$pat eq "interdigit" && [list $r $nf] in $refused} continue
                    lappend sweep [list $r $nf $pat $nd]
                }
            }
        }
    }

    # sweep_plan C: the plan of sweep point C.
    proc sweep_plan {c} {
        lassign $c r nf pat nd
        return [sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r -nf $nf \
            -pattern $pat -dummies $nd -name sweep]
    }

    # --- finger counts: ratio x nf per branch, 2 x dummies dummies ---

    test mirror-fingers-count-1 {branch k has ratio_k x nf fingers; the row 2 x dummies dummies} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf pat nd
            set l [dict get [sweep_plan $c] letters]
            set got {}; set want {}
            foreach k [sic::plan::letters [llength $r]] v $r {
                lappend got [count $l $k]
                lappend want [expr {$v * $nf}]
            }
            lappend got [count $l D] [llength $l]
            lappend want [expr {2 * $nd}] [expr {[tcl::mathop::+ {*}$r] * $nf + 2 * $nd}]
            if {$got ne $want} { lappend bad "$c: counts $got, not $want" }
        }
        set bad
    } -result {}

    test mirror-fingers-count-2 {the sweep covers 2 to 5 branches and all three patterns} -body {
        list [lsort -unique -integer [lmap c $sweep {llength [lindex $c 0]}]] \
            [lsort -unique [lmap c $sweep {lindex $c 2}]]
    } -result {{2 3 4 5} {centroid interdigit sidebyside}}

    test mirror-letters-1 {branch letters: A B C E F (D is the dummy)} -body {
        sic::plan::letters 5
    } -result {A B C E F}

    test mirror-terminals-1 {active finger of branch k: drain Dk, gate G, source S} -body {
        set bad {}
        foreach c $sweep {
            set letters [sic::plan::letters [llength [lindex $c 0]]]
            foreach f [dict get [sweep_plan $c] fingers] {
                set l [dict get $f letter]
                if {$l eq "D"} continue
                set want [list D[lsearch -exact $letters $l] G S]
                set got [list [dict get $f drain] [dict get $f gate] [dict get $f source]]
                if {$got ne $want} { lappend bad "$c finger $l: $got, not $want" }
            }
        }
        set bad
    } -result {}

    # --- centroid: mirror-symmetric rows, every branch's centroid on the row centre ---

    test mirror-centroid-letters-1 {centroid: the finger letters read the same reversed} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 2] ne "centroid"} continue
            set l [dict get [sweep_plan $c] letters]
            if {$l ne [lreverse $l]} { lappend bad "$c: $l" }
        }
        set bad
    } -result {}

    test mirror-centroid-nets-1 {centroid: the strip nets read the same reversed} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 2] ne "centroid"} continue
            set n [nets [sweep_plan $c]]
            if {$n ne [lreverse $n]} { lappend bad "$c: $n" }
        }
        set bad
    } -result {}

    test mirror-centroid-geometry-1 {centroid: strips and fingers mirror about the row centre (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 2] ne "centroid"} continue
            set p [sweep_plan $c]
            foreach key {strips fingers} {
                set spans [lmap s [dict get $p $key] {list [dict get $s x0] [dict get $s x1]}]
                set x0 [lindex $spans 0 0]; set x1 [lindex $spans end 1]
                set n [llength $spans]
                for {set i 0} {$i < $n} {incr i} {
                    lassign [lindex $spans $i] a b
                    lassign [lindex $spans [expr {$n - 1 - $i}]] ma mb
                    if {abs(($a - $x0) - ($x1 - $mb)) > 1e-6 || abs(($b - $x0) - ($x1 - $ma)) > 1e-6} {
                        lappend bad "$c $key $i: {$a $b} mirrors {$ma $mb}"
                        break
                    }
                }
            }
        }
        set bad
    } -result {}

    test mirror-centroid-centre-1 {centroid: each branch's mean finger x equals the row centre (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 2] ne "centroid"} continue
            set f [dict get [sweep_plan $c] fingers]
            set centre [expr {([dict get [lindex $f 0] x0] + [dict get [lindex $f end] x1]) / 2.0}]
            foreach k [sic::plan::letters [llength [lindex $c 0]]] {
                set xs [lmap g $f {expr {[dict get $g letter] eq $k ? ([dict get $g x0] + [dict get $g x1]) / 2.0 : [continue]}}]
                set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
                if {abs($mean - $centre) > 1e-6} { lappend bad "$c branch $k: $mean, centre $centre" }
            }
        }
        set bad
    } -result {}

    test mirror-centroid-ref-1 {reference call: letters and strip nets} -body {
        set p [plan]
        list [dict get $p letters] [nets $p]
    } -result {{D C C A C B C C B C A C C D} {B S D2 S D0 S D2 D1 S D2 S D1 D2 S D0 S D2 S B}}

    test mirror-centroid-ref-2 {reference call: 14 fingers; A 2, B 2, C 8, D 2} -body {
        set l [dict get [plan] letters]
        list [llength $l] [count $l A] [count $l B] [count $l C] [count $l D]
    } -result {14 2 2 8 2}

    # --- routing: each pair of equal branches mirrored about the row's centre line ---

    test mirror-sides-1 {sides: equal branches paired (one below, one above); with a pair the others on both sides, else alternating} -body {
        lmap r {{1 1 4} {1 1} {2 1 2 1} {1 1 1 1 7} {1 2} {1 2 4 8} {3 1 2}} {
            list $r [sic::mirror_sides $r]
        }
    } -result [list \
        {{1 1 4} {below {S D0 D2 G} above {S D1 D2 G}}} \
        {{1 1} {below {S D0 G} above {S D1 G}}} \
        {{2 1 2 1} {below {S D0 D1 G} above {S D2 D3 G}}} \
        {{1 1 1 1 7} {below {S D0 D2 D4 G} above {S D1 D3 D4 G}}} \
        {{1 2} {below {S D0 G} above {S D1 G}}} \
        {{1 2 4 8} {below {S D0 D2 G} above {S D1 D3 G}}} \
        {{3 1 2} {below {S D0 D2 G} above {S D1 G}}}]

    # mirror_problems ARGS: what breaks the mirror image of sic::mirror ARGS ({}: none).
    # Each paired drain's shapes mirrored about y = W/2 must be its mate's (layer, y
    # span, width); every net on both sides (S, G, B, the other drains) its own mirror.
    proc mirror_problems {args} {
        variable ref
        set o [dict merge $ref $args]
        set p [sictest::mirror_plan {*}$o]
        set w [dict get $o -w]
        set n [sictest::netshapes $p]
        set sides [dict get $p sides]
        set out {}
        set want [lsort [dict get $p pins]]
        if {[lsort [dict keys $n]] ne $want} { lappend out "nets [lsort [dict keys $n]], not $want" }
        set below [dict get $sides below]; set above [dict get $sides above]
        foreach a $below b $above {
            if {$a in $above} { set b $a }
            if {[sictest::mirrored [dict get $n $a] $w] ne [sictest::straight [dict get $n $b]]} {
                lappend out "$a mirrored is not $b"
            }
        }
        if {[sictest::mirrored [dict get $n B] $w] ne [sictest::straight [dict get $n B]]} {
            lappend out "B mirrored is not B"
        }
        return $out
    }

    test mirror-route-mirror-1 {reference call: D0 mirrored is D1; S, D2, G and B are their own mirror} -body {
        mirror_problems
    } -result {}

    test mirror-route-mirror-2 {centroid {1 1 1 1 7}, sidebyside {2 1 2 1}, -dummies 0 and 2: mirror images} -body {
        concat [mirror_problems -ratio {1 1 1 1 7} -nf 2 -w 1 -l 0.5 -dummies 2] \
            [mirror_problems -ratio {2 1 2 1} -pattern sidebyside -dummies 0] \
            [mirror_problems -ratio {1 1} -nf 1 -pattern interdigit -dummies 1 -w 0.42 -l 0.5]
    } -result {}

    test mirror-route-mirror-3 {reference call: D0 is not D2 mirrored (8 strips against 2), so the check can fail} -body {
        set n [sictest::netshapes [plan]]
        expr {[sictest::mirrored [dict get $n D0] 2] eq [sictest::straight [dict get $n D2]]}
    } -result 0

    test mirror-route-nets-1 {every sweep point: each shape on one pin's net, every pin a net} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            if {[catch {sictest::netshapes $p} n]} { lappend bad "$c: $n"; continue }
            if {[lsort [dict keys $n]] ne [lsort [dict get $p pins]]} { lappend bad "$c: [dict keys $n]" }
        }
        set bad
    } -result {}

    test mirror-route-shield-1 {every sweep point: no metal1, metal2, mcon or via1 within 0.38 um of the diffusion} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            lassign {1e9 1e9 -1e9 -1e9} dx0 dy0 dx1 dy1
            foreach s [dict get $p shapes] {
                lassign $s layer x0 y0 x1 y1
                if {$layer eq "mvndiff"} {
                    set dx0 [expr {min($dx0, $x0)}]; set dy0 [expr {min($dy0, $y0)}]
                    set dx1 [expr {max($dx1, $x1)}]; set dy1 [expr {max($dy1, $y1)}]
                }
            }
            foreach s [dict get $p shapes] {
                lassign $s layer x0 y0 x1 y1
                if {$layer in {metal1 metal2 mcon via1} && $x0 < $dx1 + 0.38 - 1e-9 && $x1 > $dx0 - 0.38 + 1e-9
                        && $y0 < $dy1 + 0.38 - 1e-9 && $y1 > $dy0 - 0.38 + 1e-9} {
                    lappend bad "$c: $s"
                }
            }
        }
        set bad
    } -result {}

    # --- interdigit: units whole and spread in proportion ---

    test mirror-interdigit-units-1 {interdigit: the active row is whole units, nf fingers of one branch each} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf pat nd
            if {$pat ne "interdigit"} continue
            set l [active [sweep_plan $c]]
            for {set i 0} {$i < [llength $l]} {incr i $nf} {
                if {[llength [lsort -unique [lrange $l $i [expr {$i + $nf - 1}]]]] != 1} {
                    lappend bad "$c: $l"
                    break
                }
            }
        }
        set bad
    } -result {}

    test mirror-interdigit-spread-1 {interdigit: after unit i of T, branch k has placed within 1 unit of ratio_k x i / T} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf pat nd
            if {$pat ne "interdigit"} continue
            set letters [sic::plan::letters [llength $r]]
            # the branch of each unit: every nf-th active finger
            set fingers [active [sweep_plan $c]]
            set units {}
            for {set i 0} {$i < [llength $fingers]} {incr i $nf} { lappend units [lindex $fingers $i] }
            set total [tcl::mathop::+ {*}$r]
            set placed [dict create]
            set i 0
            foreach u $units {
                incr i
                dict incr placed $u
                foreach k $letters v $r {
                    set have [expr {[dict exists $placed $k] ? [dict get $placed $k] : 0}]
                    if {abs($have - double($v) * $i / $total) >= 1} {
                        lappend bad "$c: unit $i, branch $k has $have"
                    }
                }
            }
        }
        set bad
    } -result {}

    test mirror-interdigit-ref-1 {-ratio {1 1 4} -nf 2 interdigit: refused, D0 and D1 2 finger pitches apart} -body {
        list [catch {plan -pattern interdigit} msg] $msg
    } -result {1 {sic::mirror: option -pattern interdigit: branches D0 and D1 lie 2 finger pitches apart, centroid to centroid (at most 1); use -pattern centroid (-ratio {1 1 4} -nf 2)}}

    test mirror-interdigit-ref-2 {-ratio {1 2} -nf 1 interdigit (mirror_small): B A B} -body {
        active [plan -ratio {1 2} -nf 1 -pattern interdigit]
    } -result {B A B}

    # --- interdigit: every two branches within one finger pitch, or refused ---

    # drawn_spread PLAN: {S A B}: S the largest distance between two branches'
    # centroids (mean finger x0 of the branch's active fingers) over the finger pitch
    # (the least nonzero distance between two fingers' x0), A and B those branches.
    proc drawn_spread {p} {
        set xs [lsort -real -unique [lmap f [dict get $p fingers] {dict get $f x0}]]
        set pitch 1e9
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set pitch [expr {min($pitch, [lindex $xs $i] - [lindex $xs $i-1])}]
        }
        set sum [dict create]
        set n [dict create]
        foreach f [dict get $p fingers] {
            set k [dict get $f letter]
            if {$k eq "D"} continue
            dict set sum $k [expr {([dict exists $sum $k] ? [dict get $sum $k] : 0.0) + [dict get $f x0]}]
            dict incr n $k
        }
        set out {0 {} {}}
        foreach a [dict keys $sum] {
            foreach b [dict keys $sum] {
                set d [expr {([dict get $sum $b] / [dict get $n $b] - [dict get $sum $a] / [dict get $n $a]) / $pitch}]
                if {$d > [lindex $out 0]} { set out [list $d $a $b] }
            }
        }
        return $out
    }

    # order_within R NF: 1 when some order of the units of -ratio R (every unit NF
    # fingers in a row, no break) puts every two branches within one finger pitch, by
    # finger index; every order is tried.
    proc order_within {r nf} {
        set counts [dict create]
        foreach k [sic::plan::letters [llength $r]] v $r { dict set counts $k $v }
        return [order_rec $counts {} $nf]
    }
    proc order_rec {left seq nf} {
        if {[dict size $left] == 0} {
            set sum [dict create]; set n [dict create]
            set i 0
            foreach u $seq { dict incr sum $u $i; dict incr n $u; incr i }
            set c [lmap k [dict keys $sum] {expr {double([dict get $sum $k]) / [dict get $n $k]}}]
            return [expr {([tcl::mathfunc::max {*}$c] - [tcl::mathfunc::min {*}$c]) * $nf <= 1 + 1e-9}]
        }
        dict for {k v} $left {
            set rest [expr {$v == 1 ? [dict remove $left $k] : [dict replace $left $k [expr {$v - 1}]]}]
            if {[order_rec $rest [concat $seq $k] $nf]} { return 1 }
        }
        return 0
    }

    test mirror-interdigit-pitch-1 {interdigit sweep: every two branches' centroids (finger x0) within one finger pitch} -body {
        set bad {}
        foreach c $sweep {
            if {[lindex $c 2] ne "interdigit"} continue
            lassign [drawn_spread [sweep_plan $c]] d a b
            if {$d > 1 + 1e-9} { lappend bad "$c: $a to $b [format %.3f $d] pitches" }
        }
        set bad
    } -result {}

    test mirror-interdigit-refused-1 {interdigit: exactly the listed {ratio nf} are refused; each error names -pattern interdigit, two drains, pitches past 1, -pattern centroid} -body {
        set bad {}
        set got {}
        foreach r $ratios {
            foreach nf {1 2 4} {
                foreach nd {0 1 2} {
                    set rc [catch {sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r \
                        -nf $nf -pattern interdigit -dummies $nd -name sweep} msg]
                    if {!$rc} continue
                    if {$nd == 0} { lappend got [list $r $nf] }
                    if {![regexp {^sic::mirror: option -pattern interdigit: branches D(\d+) and D(\d+) lie ([0-9.]+) finger pitches apart(?: in the drawn row \(diffusion breaks included\))?, centroid to centroid \(at most 1\); use -pattern centroid \(-ratio \{([^\}]*)\} -nf (\d+)\)$} \
                            $msg -> i j p rr nn] || $i == $j || $i >= [llength $r] || $j >= [llength $r]
                            || $p <= 1 || $rr ne $r || $nn ne $nf} {
                        lappend bad "$r -nf $nf -dummies $nd: $msg"
                    }
                }
            }
        }
        list $bad [expr {[lsort $got] eq [lsort $refused]}]
    } -result {{} 1}

    test mirror-interdigit-refused-2 {refused, no order of units within one finger pitch by index, but for the listed ones} -body {
        set bad {}
        foreach c $refused {
            set within [order_within {*}$c]
            if {$within != ($c in $ordered)} { lappend bad "$c: order within one pitch $within" }
        }
        set bad
    } -result {}

    test mirror-interdigit-drawn-1 {-ratio {1 3} -nf 1: units 2/3 pitch apart by index, 1.27 in the drawn row (breaks): refused} -body {
        list [catch {sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio {1 3} -nf 1 \
            -pattern interdigit -dummies 1} msg] $msg
    } -result {1 {sic::mirror: option -pattern interdigit: branches D0 and D1 lie 1.27 finger pitches apart in the drawn row (diffusion breaks included), centroid to centroid (at most 1); use -pattern centroid (-ratio {1 3} -nf 1)}}

    # three branches of equal count: the row mirrored, the odd units in the middle
    proc equal3 {n nf} {
        set p [sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio [list $n $n $n] -nf $nf \
            -pattern interdigit -dummies 1 -name eq3]
        return [list [active $p] [format %.3f [lindex [drawn_spread $p] 0]]]
    }

    test mirror-interdigit-three-1 {-ratio {2 2 2} -nf 1: A B C C B A, centroids 0 pitches apart} -body {
        equal3 2 1
    } -result {{A B C C B A} 0.000}

    test mirror-interdigit-three-2 {-ratio {3 3 3} -nf 1: A B C A C B C B A, 0.667 pitches} -body {
        equal3 3 1
    } -result {{A B C A C B C B A} 0.667}

    test mirror-interdigit-three-3 {-ratio {4 4 4} -nf 1: A B C A B C C B A C B A, 0 pitches} -body {
        equal3 4 1
    } -result {{A B C A B C C B A C B A} 0.000}

    test mirror-interdigit-three-4 {-ratio {2 2 2} and {4 4 4} -nf 2: units mirrored, 0 pitches} -body {
        list [equal3 2 2] [equal3 4 2]
    } -result {{{A A B B C C C C B B A A} 0.000} {{A A B B C C A A B B C C C C B B A A C C B B A A} 0.000}}

    test mirror-interdigit-three-5 {-ratio {3 3 3} -nf 2: refused, D0 and D1 1.33 finger pitches apart} -body {
        list [catch {equal3 3 2} msg] $msg
    } -result {1 {sic::mirror: option -pattern interdigit: branches D0 and D1 lie 1.33 finger pitches apart, centroid to centroid (at most 1); use -pattern centroid (-ratio {3 3 3} -nf 2)}}

    # unequal counts, in both orders
    test mirror-interdigit-unequal-1 {-ratio {5 3 1} and {1 3 5} -nf 1: one row read both ways, within one pitch} -body {
        lmap r {{5 3 1} {1 3 5}} {
            set p [sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r -nf 1 -pattern interdigit]
            list [active $p] [expr {[lindex [drawn_spread $p] 0] <= 1}]
        }
    } -result {{{A B A A C B A B A} 1} {{C B C C A B C B C} 1}}

    test mirror-interdigit-unequal-2 {-ratio {5 3 1} and {1 3 5} -nf 2: refused, naming the branches of 5 and 3 units, 1.07 pitches} -body {
        lmap r {{5 3 1} {1 3 5}} {
            catch {sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r -nf 2 -pattern interdigit} msg
            regexp -inline {branches \S+ and \S+ lie \S+} $msg
        }
    } -result {{{branches D0 and D1 lie 1.07}} {{branches D2 and D1 lie 1.07}}}

    test mirror-interdigit-unequal-3 {-ratio {1 2 4 8} and {8 4 2 1} -nf 1: mirrored rows, 0 pitches by index} -body {
        lmap r {{1 2 4 8} {8 4 2 1}} {
            set l [active [sictest::mirror_plan -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r -nf 1 -pattern interdigit]]
            list $l [lindex [sic::plan::spread $l] 0]
        }
    } -result {{{E C E B E C E A E C E B E C E} 0.0} {{A B A C A B A E A B A C A B A} 0.0}}

    test mirror-interdigit-two-1 {two branches unchanged: -ratio {2 3} -nf 1 B A B A B; mirror_small B A B, strip nets} -body {
        list [active [plan -ratio {2 3} -nf 1 -pattern interdigit]] \
            [nets [sictest::mirror_plan {*}$small]]
    } -result {{B A B A B} {B D1 S D0 D1 S B}}

    # --- sidebyside: each branch's fingers together, in branch order ---

    test mirror-sidebyside-order-1 {sidebyside: the active row is branch A's fingers, then B's, ...} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf pat nd
            if {$pat ne "sidebyside"} continue
            set want {}
            foreach k [sic::plan::letters [llength $r]] v $r { lappend want {*}[lrepeat [expr {$v * $nf}] $k] }
            set got [active [sweep_plan $c]]
            if {$got ne $want} { lappend bad "$c: $got" }
        }
        set bad
    } -result {}

    test mirror-sidebyside-nets-1 {-ratio {1 1 4} sidebyside: the drains in branch order} -body {
        nets [plan -pattern sidebyside]
    } -result {B S D0 S D1 S D2 S D2 S D2 S D2 S B}

    # --- pins and device lines ---

    test mirror-pins-1 {pins: D0 .. Dn-1 G S B for 2, 3 and 4 branches} -body {
        lmap r {{1 1} {1 1 4} {1 2 4 8}} { dict get [plan -ratio $r] pins }
    } -result {{D0 D1 G S B} {D0 D1 D2 G S B} {D0 D1 D2 D3 G S B}}

    test mirror-spice-m-1 {.spice: one line per branch k, d Dk g G s S b B, m = ratio_k x nf} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf pat nd
            set lines [sictest::spice_devices [spice -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r \
                -nf $nf -pattern $pat -dummies $nd -name sweep]]
            set i 0
            foreach v $r {
                set m [lmap d $lines {expr {[dict get $d d] eq "D$i" && [dict get $d g] eq "G" ? [dict get $d m] : [continue]}}]
                set term [lmap d $lines {expr {[dict get $d d] eq "D$i" && [dict get $d g] eq "G" ? [list [dict get $d s] [dict get $d b]] : [continue]}}]
                if {$m ne [expr {$v * $nf}] || $term ne {{S B}}} {
                    lappend bad "$c D$i: m $m, s b $term"
                }
                incr i
            }
            set dm 0
            foreach d $lines { if {[dict get $d g] ne "G"} { incr dm [dict get $d m] } }
            if {$dm != 2 * $nd} { lappend bad "$c: dummy m $dm, not [expr {2 * $nd}]" }
        }
        set bad
    } -result {}

    test mirror-spice-m-2 {reference call: D0 m=2, D1 m=2, D2 m=8} -body {
        lmap d [sictest::spice_devices [spice {*}$ref]] {
            expr {[dict get $d g] eq "G" ? [list [dict get $d d] [dict get $d m]] : [continue]}
        }
    } -result {{D0 2} {D1 2} {D2 8}}

    test mirror-spice-mult-1 {.spice: mult equals m on every device line (the kit's mismatch divides by sqrt(l w mult))} -body {
        set bad {}
        foreach line [split [spice {*}$ref] \n] {
            if {![string match X* $line]} continue
            if {![regexp { mult=(\d+) m=(\d+)$} $line -> mult m] || $mult != $m} { lappend bad $line }
        }
        set bad
    } -result {}

    test mirror-spice-model-1 {.spice: model, W and L of the call on every line} -body {
        lsort -unique [lmap d [sictest::spice_devices [spice {*}$ref]] {
            list [dict get $d model] [dict get $d W] [dict get $d L]
        }]
    } -result {{sky130_fd_pr__nfet_g5v0d10v5 2 2}}

    # --- default name ---

    test mirror-name-1 {reference call: mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid} -body {
        dict get [sic::mirror_options $ref] name
    } -result $refname

    test mirror-name-2 {-w 1.5 -l 0.75 -ratio {2 3} interdigit: the points become p} -body {
        dict get [sic::mirror_options {-dev pfet_g5v0d10v5 -w 1.5 -l 0.75 -ratio {2 3} -pattern interdigit}] name
    } -result mirror_pfet_g5v0d10v5_w1p5_l0p75_r2_3_interdigit

    test mirror-name-3 {no -l: the device's minimum 0.5 um in the name} -body {
        dict get [sic::mirror_options {-dev nfet_g5v0d10v5 -w 2 -ratio {1 4} -pattern sidebyside}] name
    } -result mirror_nfet_g5v0d10v5_w2_l0p5_r1_4_sidebyside

    test mirror-name-4 {no -ratio, no -pattern: -ratio {1 1} centroid in the name} -body {
        dict get [sic::mirror_options {-dev nfet_g5v0d10v5 -w 2 -l 2}] name
    } -result mirror_nfet_g5v0d10v5_w2_l2_r1_1_centroid

    test mirror-name-5 {-name given: the name as given} -body {
        dict get [sic::mirror_options [concat $ref -name irs_mirror]] name
    } -result irs_mirror

    test mirror-name-6 {calls that differ only in -nf get different default names} -body {
        expr {[dict get [sic::mirror_options [concat $ref -nf 2]] name]
            ne [dict get [sic::mirror_options [concat $ref -nf 4]] name]}
    } -result 1

    # --- bad calls ---

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the option alone), the tcltest constraints.
    proc with {args} {
        variable ref
        return [dict merge $ref $args]
    }
    variable bad [list \
        ratio-zero      {-ratio {1 0 4}: a branch of 0 units}      [with -ratio {1 0 4}]   {{-ratio {1 0 4}}}  {} \
        ratio-fraction  {-ratio {1 1.5}: a fraction of a unit}     [with -ratio {1 1.5}]   {{-ratio {1 1.5}}}  {} \
        ratio-one       {-ratio {1}: one branch}                   [with -ratio {1}]       {{-ratio 1}}        {} \
        ratio-empty     {-ratio {}: no branch}                     [with -ratio {}]        {{-ratio {}}}       {} \
        ratio-letters   {-ratio {a b}: not numbers}                [with -ratio {a b}]     {{-ratio {a b}}}    {} \
        centroid-odd    {centroid, -ratio {1 1 4} -nf 1: branch A has 1 finger} \
            [with -nf 1] [list {-pattern centroid} {-nf 1} [list -ratio "{1 1 4}"]] {} \
        pattern-unknown {an unknown pattern spiral}                [with -pattern spiral]  {{-pattern spiral}} {} \
        dev-nokit       {a device the kit lacks}                   [with -dev nokit_nfet]  {{-dev nokit_nfet}} {} \
        w-below-min     {-w 0.3 below the minimum 0.42 um}         [with -w 0.3]           {{-w 0.3}}          {} \
        ratio-negative  {-ratio {1 -1}: a negative branch}         [with -ratio {1 -1}]    {{-ratio {1 -1}}} {} \
        ratio-octal     {-ratio {1 010}: 010 is not a decimal count} [with -ratio {1 010}] {{-ratio {1 010}}} {} \
        ratio-hex       {-ratio {1 0x2}: 0x2 is not a decimal count} [with -ratio {1 0x2}] {{-ratio {1 0x2}}} {} \
        ratio-brace     {-ratio "\{": not a list}                  [with -ratio "\{"]      [list [list -ratio "\{"]] {} \
        ratio-25        {-ratio of 25 branches, past the 24 letters} \
            [with -ratio [lrepeat 25 1] -pattern sidebyside] {{-ratio {}}} {} \
        interdigit-spread {interdigit -ratio {1 1 4} -nf 2: D0 and D1 2 finger pitches apart} \
            [with -pattern interdigit] {{-pattern interdigit} {use -pattern} {centroid {}} {pitches {}}} {} \
        interdigit-breaks {interdigit -ratio {1 3} -nf 1 -l 0.5: 1.27 finger pitches apart in the drawn row} \
            [with -ratio {1 3} -nf 1 -l 0.5 -pattern interdigit] {{-pattern interdigit} {use -pattern} {centroid {}} {1.27 {}}} {} \
    ]

    variable outdir0 [sic::outdir]

    foreach {name what args checks cons} $bad {
        test mirror-call-$name-1 "$what: error names [join $checks {, }]; no file" -constraints $cons -body {
            set dir [sictest::tmpdir mirror-calls]
            sic::outdir $dir
            set rc [catch {sic::mirror {*}$args} msg]
            sictest::bad_call $rc $msg $checks $dir
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test mirror-call-tclsh-good-1 {the reference call in tclsh: NAME.spice and NAME.sym, no .mag} -body {
        set dir [sictest::tmpdir mirror-calls]
        sic::outdir $dir
        set rc [catch {sic::mirror {*}$ref} msg]
        list $rc $msg [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result [list 0 $drawnref [list $drawnref.spice $drawnref.sym]]

    # --- Magic: the reference call and mirror_small drawn, the bad calls, one run ---

    variable magic {}
    proc magic {} {
        variable magic
        variable bad
        variable ref
        variable small
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir mirror-magic]
        set body ""
        foreach {name what args checks cons} $bad {
            set dir [file join $root bad $name]
            append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::mirror $args} msg\]\n"
            append body "    sictest_out $name \[list \$rc \$msg\]\n"
        }
        set dir [file join $root cells]
        append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
        append body "    sictest_out ref \[sic::mirror $ref\]\n"
        append body "    sictest_out small \[sic::mirror $small\]\n"
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        dict set magic cells $dir
        return $magic
    }

    # drawn NAME EXT: the text of the drawn NAME.EXT.
    proc drawn {name ext} {
        return [sictest::read [file join [dict get [magic] cells] $name.$ext]]
    }

    test mirror-call-tclsh-good-2 {the reference call in tclsh writes the .spice and .sym that Magic writes} -body {
        set dir [sictest::tmpdir mirror-calls]
        sic::outdir $dir
        sic::mirror {*}$ref
        lmap ext {spice sym} {
            expr {[sictest::read [file join $dir $drawnref.$ext]] eq [drawn $drawnref $ext]}
        }
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1}

    foreach {name what args checks cons} $bad {
        test mirror-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no file" -constraints $cons -body {
            lassign [dict get [magic] $name] rc msg
            sictest::bad_call $rc $msg $checks [file join [dict get [magic] root] bad $name]
        } -result {}
    }

    test mirror-mag-files-1 {in Magic, the reference call (default name) and mirror_small draw .mag .spice .sym} -body {
        list [dict get [magic] ref] [dict get [magic] small] [sictest::listing [dict get [magic] cells]]
    } -result [list $drawnref mirror_small [lsort [list \
        $drawnref.mag $drawnref.spice $drawnref.sym mirror_small.mag mirror_small.spice mirror_small.sym]]]

    test mirror-mag-pins-1 {reference: .mag ports, .spice pins, .sym pins, plan pins: D0 D1 D2 G S B} -body {
        list [sictest::mag_pins [drawn $drawnref mag]] [sictest::spice_pins [drawn $drawnref spice]] \
            [sictest::sym_pins [drawn $drawnref sym]] [dict get [plan] pins]
    } -result [lrepeat 4 {D0 D1 D2 G S B}]

    test mirror-mag-pins-2 {mirror_small: .mag ports, .spice pins, .sym pins, plan pins: D0 D1 G S B} -body {
        list [sictest::mag_pins [drawn mirror_small mag]] [sictest::spice_pins [drawn mirror_small spice]] \
            [sictest::sym_pins [drawn mirror_small sym]] [dict get [sictest::mirror_plan {*}$small] pins]
    } -result [lrepeat 4 {D0 D1 G S B}]

    test mirror-mag-ports-1 {port indices 1..n, no gap or repeat} -body {
        list [lsort -integer [dict keys [sictest::mag_ports [drawn $drawnref mag]]]] \
            [lsort -integer [dict keys [sictest::mag_ports [drawn mirror_small mag]]]]
    } -result {{1 2 3 4 5 6} {1 2 3 4 5}}

    test mirror-mag-use-1 {body port B: ground on the nfet reference, power on the pfet mirror_small} -body {
        list [lindex [dict get [sictest::mag_ports [drawn $drawnref mag]] 6] end] \
            [lindex [dict get [sictest::mag_ports [drawn mirror_small mag]] 5] end]
    } -result {ground power}

    test mirror-mag-spice-m-1 {drawn .spice: m per branch = ratio x nf (reference 2 2 8, mirror_small 1 2)} -body {
        lmap name [list $drawnref mirror_small] {
            lmap d [sictest::spice_devices [drawn $name spice]] {
                expr {[dict get $d g] eq "G" ? [list [dict get $d d] [dict get $d m]] : [continue]}
            }
        }
    } -result {{{D0 2} {D1 2} {D2 8}} {{D0 1} {D1 2}}}

    test mirror-mag-spice-1 {the drawn .spice equals the text sic::views::spice returns in tclsh} -body {
        set want [lrange [split [spice {*}$ref] \n] 2 end]
        set got [lrange [split [drawn $drawnref spice] \n] 2 end]
        expr {$got eq $want}
    } -result 1

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::mirrortest
