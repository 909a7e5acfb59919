# Tests of the sicmatch planner (lib/plan.tcl, sic::pair_plan): finger counts and
# order, the net of each diffusion strip, finger terminals, device counts, the
# interdigit rows of several branches (sic::plan::spread, mirrored, branches), the grid,
# and the routing of the two devices (plan-route-*: mirror images about the row's
# centre line, metal kept off the devices).
# Base call: -dev nfet_g5v0d10v5 -w 1 -l 0.5 (sictest::base). Runs in tclsh.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname [file normalize [info script]]] netshapes.tcl]

namespace eval sictest::plantest {
    namespace import ::tcltest::*

    # plan ARGS: the plan of the base call, ARGS added or replacing its options.
    proc plan {args} {
        return [sictest::plan {*}[dict merge $sictest::base $args]]
    }

    # letters ARGS / nets ARGS: the finger letters / the strip nets, left to right.
    proc letters {args} { return [dict get [plan {*}$args] letters] }
    proc nets {args} { lmap s [dict get [plan {*}$args] strips] {dict get $s net} }

    # count LIST X: how many times X is in LIST.
    proc count {list x} { return [llength [lsearch -all -exact $list $x]] }

    # devices ARGS: the plan's devices as {d g s b} -> m, sorted by terminal set.
    proc devices {args} {
        set out {}
        dict for {key d} [dict get [plan {*}$args] devices] { lappend out $key [dict get $d m] }
        return [lsort -stride 2 -index 0 $out]
    }

    # diffs PLAN: the x spans {x0 x1} of the diffusion rectangles, left to right.
    proc diffs {plan} {
        set layer [dict get [sic::kit::device nfet_g5v0d10v5] diff]
        set out {}
        foreach s [dict get $plan shapes] {
            if {[lindex $s 0] eq $layer} { lappend out [list [lindex $s 1] [lindex $s 3]] }
        }
        return [lsort -real -index 0 $out]
    }

    # The patterns, finger counts and dummy counts the sweeps cover.
    variable sweep {}
    foreach pat {ABBA ABAB AABB} {
        foreach nf {2 4 8} {
            foreach nd {0 1 2} { lappend sweep [list $pat $nf $nd] }
        }
    }
    foreach nf {4 8} {
        foreach nd {0 1 2} { lappend sweep [list CC2 $nf $nd] }
    }
    lappend sweep {ABAB 6 2} {ABBA 16 2} {AABB 6 1} {CC2 12 1}

    # --- finger counts: nf per device, 2*dummies dummies ---

    test plan-fingers-count-1 {each device has nf fingers, the row 2*dummies dummies} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set l [letters -pattern $pat -nf $nf -dummies $nd]
            set got [list [count $l A] [count $l B] [count $l D] [llength $l]]
            set want [list $nf $nf [expr {2 * $nd}] [expr {2 * $nf + 2 * $nd}]]
            if {$got ne $want} { lappend bad "$c: A B D total $got, not $want" }
        }
        set bad
    } -result {}

    test plan-fingers-count-2 {the planner's fingers list has one entry per letter} -body {
        set p [plan -pattern ABBA -nf 4 -dummies 2]
        list [llength [dict get $p fingers]] [llength [dict get $p letters]]
    } -result {12 12}

    # --- finger order ---

    test plan-sequence-abba-1 {ABBA repeats ABBA} -body {
        sic::plan::sequence ABBA {A 4 B 4}
    } -result {A B B A A B B A}

    test plan-sequence-abab-1 {ABAB repeats ABAB} -body {
        sic::plan::sequence ABAB {A 4 B 4}
    } -result {A B A B A B A B}

    test plan-sequence-aabb-1 {AABB repeats AABB} -body {
        sic::plan::sequence AABB {A 4 B 4}
    } -result {A A B B A A B B}

    test plan-abba-order-1 {ABBA -nf 4 -dummies 1: dummies at both ends} -body {
        letters -pattern ABBA -nf 4 -dummies 1
    } -result {D A B B A A B B A D}

    test plan-abba-order-2 {ABBA -nf 2 -dummies 2} -body {
        letters -pattern ABBA -nf 2 -dummies 2
    } -result {D D A B B A D D}

    test plan-abab-order-1 {ABAB -nf 2 -dummies 1} -body {
        letters -pattern ABAB -nf 2 -dummies 1
    } -result {D A B A B D}

    test plan-aabb-order-1 {AABB -nf 4 -dummies 2} -body {
        letters -pattern AABB -nf 4 -dummies 2
    } -result {D D A A B B A A B B D D}

    test plan-sequence-cc2-1 {CC2 -nf 8: AABBBBAA twice} -body {
        letters -pattern CC2 -nf 8 -dummies 0
    } -result {A A B B B B A A A A B B B B A A}

    test plan-cc2-order-1 {CC2 -nf 4 -dummies 1: dummies at both ends} -body {
        letters -pattern CC2 -nf 4 -dummies 1
    } -result {D A A B B B B A A D}

    test plan-cc2-count-1 {CC2 -nf 2 and -nf 6: error naming -pattern CC2 and -nf} -body {
        set out {}
        foreach nf {2 6} {
            set rc [catch {plan -pattern CC2 -nf $nf -dummies 1} msg]
            lappend out [list $rc [sictest::names $msg -pattern CC2] [sictest::names $msg -nf $nf]]
        }
        set out
    } -result {{1 1 1} {1 1 1}}

    test plan-order-nodummy-1 {-dummies 0: no D in the row} -body {
        letters -pattern ABBA -nf 2 -dummies 0
    } -result {A B B A}

    # --- strip nets ---

    test plan-abba-strips-1 {ABBA -dummies 0: starts and ends on DA, one diffusion} -body {
        nets -pattern ABBA -nf 4 -dummies 0
    } -result {DA S DB S DA S DB S DA}

    test plan-abba-strips-2 {ABBA -dummies 2: body strips outside, DA next to them, the balancing DB strip between the two left dummies} -body {
        nets -pattern ABBA -nf 2 -dummies 2
    } -result {B DB DA S DB S DA B B}

    test plan-abba-strips-3 {ABBA -dummies 1: no place for a balancing strip} -body {
        list [nets -pattern ABBA -nf 2 -dummies 1] [dict get [plan -pattern ABBA -nf 2 -dummies 1] balanced]
    } -result {{B DA S DB S DA B} {}}

    test plan-abba-strips-3 {ABBA: one diffusion rectangle} -body {
        llength [diffs [plan -pattern ABBA -nf 8 -dummies 2]]
    } -result 1

    test plan-cc2-strips-1 {CC2 -dummies 1: ends on S, each drain strip shared by two fingers} -body {
        list [nets -pattern CC2 -nf 4 -dummies 1] [llength [diffs [plan -pattern CC2 -nf 8 -dummies 1]]]
    } -result {{B S DA S DB S DB S DA S B} 1}

    test plan-drains-count-1 {drain strips: ABBA nf/2 + 1 each with -dummies 2 (the balancing DB strip), one fewer of B with -dummies 1; CC2 nf/2 each} -body {
        set out {}
        foreach {pat nf nd} {ABBA 8 2 ABBA 16 2 ABBA 8 1 CC2 8 2 CC2 16 2} {
            set p [plan -pattern $pat -nf $nf -dummies $nd]
            set n [lmap s [dict get $p strips] {dict get $s net}]
            lappend out [list $pat $nf $nd [count $n DA] [count $n DB] [dict get $p balanced]]
        }
        set out
    } -result {{ABBA 8 2 5 5 DB} {ABBA 16 2 9 9 DB} {ABBA 8 1 5 4 {}} {CC2 8 2 4 4 {}} {CC2 16 2 8 8 {}}}

    test plan-cc2-centroid-1 {CC2: the mean finger x of A equals that of B (1e-6 um)} -body {
        set bad {}
        foreach {nf nd} {4 0 8 1 12 2} {
            set f [dict get [plan -pattern CC2 -nf $nf -dummies $nd] fingers]
            set m {}
            foreach k {A B} {
                set xs [lmap g $f {expr {[dict get $g letter] eq $k ? ([dict get $g x0] + [dict get $g x1]) / 2.0 : [continue]}}]
                lappend m [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
            }
            if {abs([lindex $m 0] - [lindex $m 1]) > 1e-6} { lappend bad "nf $nf: $m" }
        }
        set bad
    } -result {}

    test plan-abab-strips-1 {ABAB: a run per AB, each DA S DB} -body {
        sic::plan::strips [sic::plan::sequence ABAB {A 4 B 4}]
    } -result {{{D S D} {A B}} {{D S D} {A B}} {{D S D} {A B}} {{D S D} {A B}}}

    test plan-abab-strips-2 {ABAB -dummies 1: nets, breaks after each AB} -body {
        nets -pattern ABAB -nf 2 -dummies 1
    } -result {B DA S DB DA S DB B}

    test plan-abab-strips-3 {ABAB -nf 4: four diffusion rectangles, break_gap apart} -body {
        set d [diffs [plan -pattern ABAB -nf 4 -dummies 1]]
        set gaps {}
        for {set i 1} {$i < [llength $d]} {incr i} {
            lappend gaps [format %.3f [expr {[lindex $d $i 0] - [lindex $d $i-1 1]}]]
        }
        list [llength $d] $gaps
    } -result [list 4 [lrepeat 3 [format %.3f [dict get $sic::kit::rule break_gap]]]]

    test plan-aabb-strips-1 {AABB -dummies 0: S DA S DB ..., one diffusion} -body {
        list [nets -pattern AABB -nf 4 -dummies 0] \
            [llength [diffs [plan -pattern AABB -nf 4 -dummies 0]]]
    } -result {{S DA S DB S DA S DB S} 1}

    test plan-aabb-strips-2 {AABB -dummies 1: body strips at both ends} -body {
        nets -pattern AABB -nf 2 -dummies 1
    } -result {B S DA S DB S B}

    test plan-strips-alternate-1 {every run: n fingers, n+1 strips, kinds alternate S/D} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set seq [sic::plan::sequence [sic::pair_letters $pat] [dict create A $nf B $nf]]
            foreach run [sic::plan::strips $seq] {
                lassign $run kinds fingers
                if {[llength $kinds] != [llength $fingers] + 1} { lappend bad "$c: $run" }
                for {set i 1} {$i < [llength $kinds]} {incr i} {
                    if {[lindex $kinds $i] eq [lindex $kinds $i-1]} { lappend bad "$c: $run" }
                }
            }
        }
        set bad
    } -result {}

    test plan-strips-alternate-2 {in each diffusion, active strips alternate S and a drain} -body {
        # Body strips (B) are the dummies' outer diffusion and are left out.
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set p [plan -pattern $pat -nf $nf -dummies $nd]
            foreach d [diffs $p] {
                lassign $d x0 x1
                set kinds {}
                set strips [dict get $p strips]
                # the balancing strip lies between two dummies, outside the active strips
                if {[dict get $p balanced] ne ""} { set strips [lreplace $strips 1 1] }
                foreach s $strips {
                    set net [dict get $s net]
                    if {[dict get $s x0] >= $x0 - 1e-9 && [dict get $s x1] <= $x1 + 1e-9 && $net ne "B"} {
                        lappend kinds [expr {$net eq "S" ? "S" : "D"}]
                    }
                }
                for {set i 1} {$i < [llength $kinds]} {incr i} {
                    if {[lindex $kinds $i] eq [lindex $kinds $i-1]} { lappend bad "$c: $kinds" ; break }
                }
            }
        }
        set bad
    } -result {}

    test plan-strips-drains-1 {a drain strip carries the drain of its own device} -body {
        # strips beside an A finger are S or DA, beside a B finger S or DB.
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set p [plan -pattern $pat -nf $nf -dummies $nd]
            foreach f [dict get $p fingers] {
                set l [dict get $f letter]
                if {$l eq "D"} continue
                foreach s [dict get $p strips] {
                    if {abs([dict get $s x1] - [dict get $f x0]) < 1e-9
                            || abs([dict get $s x0] - [dict get $f x1]) < 1e-9} {
                        if {[dict get $s net] ni [list S D$l]} {
                            lappend bad "$c: $l beside [dict get $s net]"
                        }
                    }
                }
            }
        }
        set bad
    } -result {}

    # --- finger terminals ---

    test plan-finger-terminals-1 {every finger: one strip on its source, one on its drain} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set p [plan -pattern $pat -nf $nf -dummies $nd]
            foreach f [dict get $p fingers] {
                set left {}; set right {}
                foreach s [dict get $p strips] {
                    if {abs([dict get $s x1] - [dict get $f x0]) < 1e-9} { lappend left [dict get $s net] }
                    if {abs([dict get $s x0] - [dict get $f x1]) < 1e-9} { lappend right [dict get $s net] }
                }
                set got [lsort [concat $left $right]]
                set want [lsort [list [dict get $f source] [dict get $f drain]]]
                if {[llength $left] != 1 || [llength $right] != 1 || $got ne $want} {
                    lappend bad "$c finger [dict get $f letter] at [dict get $f x0]: strips $got, terminals $want"
                }
            }
        }
        set bad
    } -result {}

    test plan-finger-terminals-2 {active fingers: gate GA/GB, drain DA/DB, source S} -body {
        set p [plan -pattern ABBA -nf 2 -dummies 1]
        lmap f [dict get $p fingers] {
            list [dict get $f letter] [dict get $f gate] [dict get $f drain] [dict get $f source]
        }
    } -result {{D B DA B} {A GA DA S} {B GB DB S} {B GB DB S} {A GA DA S} {D B DA B}}

    test plan-finger-terminals-3 {dummy fingers: gate on the body; source on the body but for the dummy right of the balancing strip (drain DB, source DA)} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set p [plan -pattern $pat -nf $nf -dummies $nd]
            set i 0
            foreach f [dict get $p fingers] {
                set between [expr {[dict get $p balanced] ne "" && $i == 1}]
                set want [expr {$between ? "B DB DA" : "B [dict get $f drain] B"}]
                if {[dict get $f letter] eq "D"
                        && [list [dict get $f gate] [dict get $f drain] [dict get $f source]] ne $want} {
                    lappend bad "$c: $f"
                }
                incr i
            }
        }
        set bad
    } -result {}

    # --- devices ({drain gate source body} -> m) ---

    test plan-devices-abba-1 {ABBA -nf 4 -dummies 1} -body {
        devices -pattern ABBA -nf 4 -dummies 1
    } -result {{DA B B B} 2 {DA GA S B} 4 {DB GB S B} 4}

    test plan-devices-abab-1 {ABAB -nf 2 -dummies 1} -body {
        devices -pattern ABAB -nf 2 -dummies 1
    } -result {{DA B B B} 1 {DA GA S B} 2 {DB B B B} 1 {DB GB S B} 2}

    test plan-devices-aabb-1 {AABB -nf 4 -dummies 2} -body {
        devices -pattern AABB -nf 4 -dummies 2
    } -result {{B B B B} 2 {DA GA S B} 4 {DB GB S B} 4 {S B B B} 2}

    test plan-devices-cc2-1 {CC2 -nf 4 -dummies 1: dummies between the body and S} -body {
        devices -pattern CC2 -nf 4 -dummies 1
    } -result {{DA GA S B} 4 {DB GB S B} 4 {S B B B} 2}

    test plan-devices-nodummy-1 {ABBA -nf 8 -dummies 0: two devices} -body {
        devices -pattern ABBA -nf 8 -dummies 0
    } -result {{DA GA S B} 8 {DB GB S B} 8}

    test plan-devices-sum-1 {active devices sum to 2*nf, all devices to 2*nf + 2*dummies} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            set act 0; set all 0
            dict for {key d} [dict get [plan -pattern $pat -nf $nf -dummies $nd] devices] {
                incr all [dict get $d m]
                if {[dict get $d letter] ne "D"} { incr act [dict get $d m] }
            }
            if {$act != 2 * $nf || $all != 2 * $nf + 2 * $nd} { lappend bad "$c: active $act, all $all" }
        }
        set bad
    } -result {}

    test plan-devices-sum-2 {devices per gate: nf fingers on GA, nf on GB} -body {
        set m [dict create GA 0 GB 0 B 0]
        dict for {key d} [dict get [plan -pattern ABAB -nf 6 -dummies 2] devices] {
            dict incr m [lindex $key 1] [dict get $d m]
        }
        set m
    } -result {GA 6 GB 6 B 4}

    # --- interdigit rows of two or more branches (sic::plan::spread, mirrored, branches) ---

    test plan-spread-1 {spread: index centroids, the pair furthest apart, the left one first} -body {
        list [sic::plan::spread {A B C}] [sic::plan::spread {C B A}]
    } -result {{2.0 A C} {2.0 C A}}

    test plan-spread-2 {spread: the worst pair found when it leaves out the first letter, both orders; D takes no part} -body {
        list [sic::plan::spread {B A D C}] [sic::plan::spread {C D A B}]
    } -result {{3.0 B C} {3.0 C B}}

    test plan-spread-3 {spread: positions given (um), mean of each letter's places} -body {
        sic::plan::spread {A B A B} {0 1 3 5}
    } -result {1.5 A B}

    test plan-spread-4 {spread: fewer than two letters: 0} -body {
        list [sic::plan::spread {A A D}] [sic::plan::spread {}]
    } -result {{0.0 {} {}} {0.0 {} {}}}

    test plan-spread-5 {spread: positions of another length: an error} -body {
        list [catch {sic::plan::spread {A B C} {0 1}} msg] $msg
    } -result {1 {sic::plan::spread: 3 letters, 2 positions}}

    test plan-spread-6 {spread: a position that is no number: an error} -body {
        catch {sic::plan::spread {A B} {0 x}}
    } -result 1

    test plan-mirrored-1 {mirrored, three equal even counts: left half in proportion, right half its mirror} -body {
        list [sic::plan::mirrored {A 2 B 2 C 2}] [sic::plan::mirrored {A 4 B 4 C 4}]
    } -result {{A B C C B A} {A B C A B C C B A C B A}}

    test plan-mirrored-2 {mirrored, three counts of 3: the odd units in the middle (A left, B right, C between)} -body {
        sic::plan::mirrored {A 3 B 3 C 3}
    } -result {A B C A C B C B A}

    test plan-mirrored-3 {mirrored, odd counts 5 3 1 in both orders: the largest outermost in the middle block} -body {
        list [sic::plan::mirrored {A 5 B 3 C 1}] [sic::plan::mirrored {C 1 B 3 A 5}]
    } -result {{A B A A C B A B A} {A B A A C B A B A}}

    test plan-branches-interdigit-1 {interdigit, three groups of 2, 3 and 4 units: mirrored} -body {
        lmap n {2 3 4} { sic::plan::branches interdigit [dict create A $n B $n C $n] 1 }
    } -result {{A B C C B A} {A B C A C B C B A} {A B C A B C C B A C B A}}

    test plan-branches-interdigit-2 {interdigit, two groups: the row in proportion when the mirrored one is no closer} -body {
        list [sic::plan::branches interdigit {A 2 B 20} 1] [sic::plan::branches interdigit {A 2 B 3} 2]
    } -result {{B B B B B A B B B B B B B B B B A B B B B B} {B B A A B B A A B B}}

    test plan-branches-interdigit-3 {interdigit {A 1 B 1 C 4} -nf 1: centroids 1 pitch apart, at the limit: drawn} -body {
        set seq [sic::plan::branches interdigit {A 1 B 1 C 4} 1]
        list $seq [sic::plan::spread $seq]
    } -result {{C C A B C C} {1.0 A B}}

    test plan-branches-interdigit-4 {interdigit {A 5 B 3 C 1} -nf 2: 1.07 finger pitches, just past the limit: an error} -body {
        list [catch {sic::plan::branches interdigit {A 5 B 3 C 1} 2} msg opts] $msg [dict get $opts -errorcode]
    } -result {1 {-pattern interdigit: branches A and B lie 1.07 finger pitches apart, centroid to centroid (at most 1); use -pattern centroid} {SIC SPREAD A B 1.07}}

    test plan-branches-interdigit-5 {interdigit {C 1 B 3 A 5} -nf 2 (the other order): the same pair, the same distance} -body {
        catch {sic::plan::branches interdigit {C 1 B 3 A 5} 2} msg opts
        dict get $opts -errorcode
    } -result {SIC SPREAD A B 1.07}

    test plan-branches-interdigit-6 {interdigit {A 1 B 1 C 1}: 2 pitches apart in any order: an error} -body {
        catch {sic::plan::branches interdigit {A 1 B 1 C 1} 1} msg opts
        dict get $opts -errorcode
    } -result {SIC SPREAD A C 2}

    test plan-branches-interdigit-7 {interdigit {A 1 B 1}: -nf 1 at the limit (A B); -nf 2 two pitches: an error} -body {
        list [sic::plan::branches interdigit {A 1 B 1} 1] \
            [catch {sic::plan::branches interdigit {A 1 B 1} 2} msg opts] [dict get $opts -errorcode]
    } -result {{A B} 1 {SIC SPREAD A B 2}}

    # --- grid ---

    test plan-grid-1 {every shape and label coordinate on the 0.005 um grid, x0<x1, y0<y1} -body {
        set bad {}
        foreach call {
            {-pattern ABBA -nf 4 -dummies 1}
            {-pattern ABAB -nf 4 -dummies 2 -w 1.005 -l 0.515}
            {-pattern AABB -nf 2 -dummies 0 -w 2.345 -l 0.995}
            {-dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2}
        } {
            set p [plan {*}$call]
            foreach s [concat [dict get $p shapes] [dict get $p labels]] {
                lassign $s layer x0 y0 x1 y1
                foreach v [list $x0 $y0 $x1 $y1] {
                    if {![sictest::ongrid $v]} { lappend bad "$call: $s" ; break }
                }
                if {$x0 >= $x1 || $y0 >= $y1} { lappend bad "$call: empty $s" }
            }
        }
        set bad
    } -result {}

    # cuts CALL: the shapes of CALL whose smaller side is below the layer's minimum
    # width (pc, mcon, locali 0.17 um; via1 0.26 um).
    proc cuts {call} {
        set min {pc 0.17 mcon 0.17 locali 0.17 via1 0.26}
        set bad {}
        foreach s [dict get [plan {*}$call] shapes] {
            lassign $s layer x0 y0 x1 y1
            if {![dict exists $min $layer]} continue
            set side [expr {min($x1 - $x0, $y1 - $y0)}]
            if {$side < [dict get $min $layer] - 1e-9} { lappend bad $s }
        }
        return $bad
    }

    test plan-grid-cuts-1 {-l on the 0.01 um grid: contacts, li, via1 keep their widths} -body {
        concat [cuts {-pattern ABBA -nf 4 -dummies 1 -l 0.5}] \
            [cuts {-pattern ABAB -nf 4 -dummies 2 -l 0.51}] \
            [cuts {-pattern AABB -nf 2 -dummies 1 -l 1}]
    } -result {}

    test plan-grid-cuts-2 {-l 0.515 and 0.995: contacts, li, via1 keep their widths} -body {
        concat [cuts {-pattern ABBA -nf 2 -dummies 1 -l 0.515}] \
            [cuts {-pattern ABBA -nf 4 -dummies 1 -l 0.995}]
    } -result {}

    # --- routing: device A below the row, device B above, mirror images ---

    # W of a call: the finger width the base call or ARGS gives.
    proc width {args} { return [dict get [dict merge $sictest::base $args] -w] }

    # route_problems ARGS: what breaks the mirror image of the call's routing ({}: none).
    # GA's shapes mirrored about y = W/2 must be GB's (layer, y span, width), S's and
    # B's their own mirror; DA's DB's when the two have equal strip counts, else each
    # kind of DA shape one of DB's.
    proc route_problems {args} {
        set p [plan {*}$args]
        set w [width {*}$args]
        set n [sictest::netshapes $p]
        set out {}
        if {[lsort [dict keys $n]] ne {B DA DB GA GB S}} { lappend out "nets [dict keys $n]" }
        foreach {a b} {GA GB S S B B} {
            if {[sictest::mirrored [dict get $n $a] $w] ne [sictest::straight [dict get $n $b]]} {
                lappend out "$a mirrored is not $b"
            }
        }
        set da [sictest::mirrored [dict get $n DA] $w]
        set db [sictest::straight [dict get $n DB]]
        set sa [count [nets {*}$args] DA]; set sb [count [nets {*}$args] DB]
        if {$sa == $sb && $da ne $db} { lappend out "DA mirrored is not DB" }
        if {$sa != $sb && [lsort -unique $da] ne [lsort -unique $db]} {
            lappend out "DA's kinds of shapes mirrored are not DB's"
        }
        return $out
    }

    test plan-route-sides-1 {pair: A's nets below, B's above, S on both sides, in track order} -body {
        dict get [plan -pattern ABBA -nf 4 -dummies 1] sides
    } -result {below {S DA GA} above {S DB GB}}

    test plan-route-mirror-1 {every sweep point: GA mirrored is GB, DA mirrored DB (ABBA: each strip)} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            foreach e [route_problems -pattern $pat -nf $nf -dummies $nd] { lappend bad "$c: $e" }
        }
        set bad
    } -result {}

    test plan-route-mirror-2 {the reference pair and a wide, long point: mirror images} -body {
        concat [route_problems -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2] \
            [route_problems -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern CC2 -dummies 2] \
            [route_problems -w 2.345 -l 0.995 -nf 4 -pattern ABAB -dummies 1]
    } -result {}

    test plan-route-mirror-3 {ABBA -nf 8 -dummies 1: DA is not DB mirrored (one more strip, no place to balance it), so the check can fail} -body {
        set n [sictest::netshapes [plan -pattern ABBA -nf 8 -dummies 1]]
        list [expr {[sictest::mirrored [dict get $n DA] 1] eq [sictest::straight [dict get $n DB]]}] \
            [count [lmap s [dict get $n DA] {lindex $s 0}] mcon] \
            [count [lmap s [dict get $n DB] {lindex $s 0}] mcon]
    } -result {0 5 4}

    test plan-route-mirror-4 {ABBA -nf 8 -dummies 2: with the balancing DB strip, DB is DA mirrored, 5 strips each} -body {
        set n [sictest::netshapes [plan -pattern ABBA -nf 8 -dummies 2]]
        list [expr {[sictest::mirrored [dict get $n DA] 1] eq [sictest::straight [dict get $n DB]]}] \
            [count [lmap s [dict get $n DA] {lindex $s 0}] mcon] \
            [count [lmap s [dict get $n DB] {lindex $s 0}] mcon]
    } -result {1 5 5}

    test plan-route-mirror-4 {a gate bus one pitch short is caught: GA mirrored is then not GB} -body {
        set p [plan -pattern ABBA -nf 4 -dummies 1]
        set n [sictest::netshapes $p]
        set ga [dict get $n GA]
        # shorten GA's bus (its widest local interconnect) by 0.5 um at the right
        set i [lindex [lsort -real -decreasing -index end [lmap s $ga {
            lassign $s l x0 y0 x1 y1; list [lsearch -exact $ga $s] [expr {$l eq "locali" ? $x1 - $x0 : 0}]
        }]] 0 0]
        lset ga $i 3 [expr {[lindex $ga $i 3] - 0.5}]
        expr {[sictest::mirrored $ga 1] eq [sictest::straight [dict get $n GB]]}
    } -result 0

    # metal_near PLAN KEEP: the metal1, metal2, mcon and via1 shapes within KEEP um of
    # the bounding box of the plan's diffusion.
    proc metal_near {p keep} {
        lassign {1e9 1e9 -1e9 -1e9} dx0 dy0 dx1 dy1
        foreach s [dict get $p shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer in {mvndiff mvpdiff}} {
                set dx0 [expr {min($dx0, $x0)}]; set dy0 [expr {min($dy0, $y0)}]
                set dx1 [expr {max($dx1, $x1)}]; set dy1 [expr {max($dy1, $y1)}]
            }
        }
        set out {}
        foreach s [dict get $p shapes] {
            lassign $s layer x0 y0 x1 y1
            if {$layer ni {metal1 metal2 mcon via1}} continue
            if {$x0 < $dx1 + $keep - 1e-9 && $x1 > $dx0 - $keep + 1e-9
                    && $y0 < $dy1 + $keep - 1e-9 && $y1 > $dy0 - $keep + 1e-9} {
                lappend out $s
            }
        }
        return $out
    }

    test plan-route-shield-1 {no metal within 0.38 um of the diffusion (a shield 0.1 um over it, 0.28 um spacing)} -body {
        set bad {}
        foreach c $sweep {
            lassign $c pat nf nd
            foreach s [metal_near [plan -pattern $pat -nf $nf -dummies $nd] 0.38] { lappend bad "$c: $s" }
        }
        foreach s [metal_near [plan -dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2] 0.38] {
            lappend bad "inp: $s"
        }
        set bad
    } -result {}

    test plan-route-shield-2 {the check sees metal: at 0.40 um the contact band's metal1 is within reach} -body {
        expr {[llength [metal_near [plan -pattern ABBA -nf 2 -dummies 1] 0.40]] > 0}
    } -result 1

    test plan-route-labels-1 {pin labels: DA, GA on tracks below the row, DB, GB above, S on both, B on the lower tap's metal1 and both taps' metal2} -body {
        set p [plan -pattern ABBA -nf 4 -dummies 1]
        lsort [lmap l [dict get $p labels] {
            list [lindex $l 5] [lindex $l 0] [expr {[lindex $l 2] < 0 ? "below" : "above"}]
        }]
    } -result {{B metal1 below} {B metal2 above} {B metal2 below} {DA metal2 below} {DB metal2 above} {GA metal2 below} {GB metal2 above} {S metal2 above} {S metal2 below}}

    test plan-route-sides-2 {-below listing the body, or a net twice: an error} -body {
        set d [sic::kit::device nfet_g5v0d10v5]
        set common [list -dev $d -w 1 -l 0.5 -seq {A B B A} -dummies 1 \
            -nets {A {drain DA gate GA} B {drain DB gate GB}} -source S -body B]
        list [catch {sic::plan::mosrow {*}$common -below {S DA GA B} -above {S DB GB}} m1] \
            [string match "*body B*" $m1] \
            [catch {sic::plan::mosrow {*}$common -below {S DA GA GA} -above {S DB GB}} m2] \
            [string match "*twice*" $m2] \
            [catch {sic::plan::mosrow {*}$common -below {S DA} -above {S DB GB}} m3] \
            [string match "*GA is on neither side*" $m3]
    } -result {1 1 1 1 1 1}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::plantest
