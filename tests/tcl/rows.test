# Tests of sic::mirror -rows (lib/plan.tcl sic::plan::grid, segruns, palruns, rowruns,
# dummyruns, mosgrid; lib/pair.tcl sic::mirror_grid): the point-symmetric placement
# (every branch's centroid on the array's centre in x and in y, by finger index and in
# the drawn plan), the reference nearest the centre, the units shared among the
# quarters, the counts a row count accepts and refuses (a Tcl error naming -rows and
# the branch or the unit count, no file written), the drawn rows (one finger x for
# every row, shared taps, dummy rows, the columns that join each net's tracks), the
# views, and -rows 1 as the one-row cell.
# rows-* plan tests run in tclsh; rows-magic-* draw in one Magic run (temporary
# folder); without magic on PATH they fail.
# The parameter points (lib/points.tcl):
#   sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8
#   sic::mirror -dev nfet_g5v0d10v5 -w 1 -l 1 -ratio {1 1 2} -pattern centroid -rows 2 -name mirror_rows_small
#   sic::mirror -dev pfet_g5v0d10v5 -w 2 -l 1 -ratio {1 2 4 8} -pattern centroid -rows 3 -dummies 2 -name mirror_rows_mid

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname [file normalize [info script]]] netshapes.tcl]

namespace eval sictest::rowstest {
    namespace import ::tcltest::*

    variable dac {-dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -pattern centroid -rows 8}
    variable small {-dev nfet_g5v0d10v5 -w 1 -l 1 -ratio {1 1 2} -pattern centroid -rows 2 -name mirror_rows_small}
    variable mid {-dev pfet_g5v0d10v5 -w 2 -l 1 -ratio {1 2 4 8} -pattern centroid -rows 3 -dummies 2 -name mirror_rows_mid}

    # plan ARGS: the plan of sic::mirror ARGS (tclsh).
    proc plan {args} { return [sictest::mirror_plan {*}$args] }

    # grid RATIO NF ROWS: the rows of sic::plan::grid, branch letters A B C E ...
    proc grid {r nf rows} {
        set counts [dict create]
        foreach k [sic::plan::letters [llength $r]] v $r { dict set counts $k $v }
        return [sic::plan::grid $counts $nf $rows]
    }

    # centroids ROWS -> dict letter -> {X Y}: the mean finger place of each branch, finger
    # i of row r at (i + 0.5, r + 0.5).
    proc centroids {rows} {
        set sx [dict create]; set sy [dict create]; set n [dict create]
        set r 0
        foreach row $rows {
            set i 0
            foreach k $row {
                dict set sx $k [expr {([dict exists $sx $k] ? [dict get $sx $k] : 0.0) + $i + 0.5}]
                dict set sy $k [expr {([dict exists $sy $k] ? [dict get $sy $k] : 0.0) + $r + 0.5}]
                dict incr n $k
                incr i
            }
            incr r
        }
        return [dict map {k s} $sx {list [expr {$s / [dict get $n $k]}] [expr {[dict get $sy $k] / [dict get $n $k]}]}]
    }

    # count LIST X: how many times X is in LIST.
    proc count {list x} { return [llength [lsearch -all -exact $list $x]] }

    # The accepted points of the sweep: {ratio nf rows}, ratios in both orders.
    variable sweep {
        {{1 1} 2 2} {{1 1 2} 2 2} {{2 1 1} 2 2} {{1 1 2} 2 4} {{1 1 2} 4 2}
        {{1 2 4 8} 2 3} {{8 4 2 1} 2 3} {{1 2 4 8} 2 5} {{1 2 4 8} 2 15} {{2 1 4 8} 2 3}
        {{1 1 2 4 8 16 32} 2 8} {{32 16 8 4 2 1 1} 2 8} {{1 1 2 4 8 16 32} 2 4}
        {{1 1 2 4 8 16 32} 2 16} {{1 1 2 4 8 16 32} 4 8} {{2 2 4} 1 2} {{4 2 2} 1 4}
        {{1 3 5 7} 2 4} {{7 5 3 1} 2 4} {{1 1 1 1 4} 2 2} {{1 1 1 3 3} 2 3} {{3 3 1 1 1} 2 3}
        {{2 4 6} 3 3} {{1 2 3} 2 2} {{3 2 1} 2 3}
    }

    # --- the placement: point-symmetric, every centroid on the centre ---

    test rows-grid-counts-1 {sweep: ROWS rows of one length; branch k has ratio_k x nf fingers} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf n
            set rows [grid $r $nf $n]
            set all [concat {*}$rows]
            set lens [lsort -unique [lmap row $rows {llength $row}]]
            if {[llength $rows] != $n || [llength $lens] != 1} { lappend bad "$c: [llength $rows] rows of $lens" }
            foreach k [sic::plan::letters [llength $r]] v $r {
                if {[count $all $k] != $v * $nf} { lappend bad "$c: $k has [count $all $k] fingers" }
            }
        }
        set bad
    } -result {}

    test rows-grid-symmetry-1 {sweep: row N-1-r is row r reversed (point symmetry), a middle row a palindrome} -body {
        set bad {}
        foreach c $sweep {
            set rows [grid {*}$c]
            set n [llength $rows]
            for {set r 0} {$r < $n} {incr r} {
                if {[lindex $rows [expr {$n - 1 - $r}]] ne [lreverse [lindex $rows $r]]} {
                    lappend bad "$c: row $r"
                }
            }
        }
        set bad
    } -result {}

    test rows-grid-centroid-1 {sweep, ratios in both orders: every branch's centroid on the array's centre in x and in y (1e-9 fingers, rows)} -body {
        set bad {}
        foreach c $sweep {
            set rows [grid {*}$c]
            set cx [expr {[llength [lindex $rows 0]] / 2.0}]
            set cy [expr {[llength $rows] / 2.0}]
            dict for {k xy} [centroids $rows] {
                lassign $xy x y
                if {abs($x - $cx) > 1e-9 || abs($y - $cy) > 1e-9} {
                    lappend bad "$c $k: ($x, $y), centre ($cx, $cy)"
                }
            }
        }
        set bad
    } -result {}

    test rows-grid-units-1 {sweep, nf 2 and 4: a branch of an even unit count stands in whole units (nf fingers of one slot)} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf n
            set letters [sic::plan::letters [llength $r]]
            foreach row [grid {*}$c] {
                for {set i 0} {$i < [llength $row]} {incr i $nf} {
                    set slot [lrange $row $i [expr {$i + $nf - 1}]]
                    set k [lindex $slot 0]
                    set v [lindex $r [lsearch -exact $letters $k]]
                    if {$v % 2 == 0 && [lsort -unique $slot] ne $k} { lappend bad "$c: slot $slot" }
                }
            }
        }
        set bad
    } -result {}

    test rows-grid-small-1 {{1 1 2} -rows 2: D0 and D1 share a slot, D0 on the side of the centre column; D2 a unit a row} -body {
        grid {1 1 2} 2 2
    } -result {{B A C C} {C C A B}}

    test rows-grid-small-2 {{2 1 1} -rows 2 (the other order): the reference's unit first, then B and C share a slot, B on the side of the centre column} -body {
        grid {2 1 1} 2 2
    } -result {{A A B C} {C B A A}}

    test rows-grid-centre-1 {{1 2 4 8} -rows 3: one odd branch, the reference D0 is the centre unit of the middle row} -body {
        lindex [grid {1 2 4 8} 2 3] 1
    } -result {B B E E A A E E B B}

    test rows-grid-centre-2 {{2 1 4 8} -rows 3: the odd branch D1 (B) is the centre unit; the reference's unit and its image beside it in the middle row} -body {
        set rows [grid {2 1 4 8} 2 3]
        list [lrange [lindex $rows 1] 4 5] [lsearch -all [lindex $rows 1] A] [lsearch -all [lindex $rows 0] A]
    } -result {{B B} {2 3 6 7} {}}

    test rows-grid-dac-1 {the 6-bit array, -rows 8: the rows, bottom first} -body {
        join [lmap row [grid {1 1 2 4 8 16 32} 2 8] {join $row ""}] \n
    } -result [join {
        HHGGFFGGGGFFGGHH HHHHHHHHGGEEHHHH HHGGHHGGHHFFHHHH EEFFHHBAHHGGHHCC
        CCHHGGHHABHHFFEE HHHHFFHHGGHHGGHH HHHHEEGGHHHHHHHH HHGGFFGGGGFFGGHH} \n]

    # distance of finger i of row r from the centre, in slots (a slot nf fingers wide, a row high)
    proc slotdist {rows nf r i} {
        set dx [expr {(($i / $nf) + 0.5) - [llength [lindex $rows 0]] / 2.0 / $nf}]
        set dy [expr {$r + 0.5 - [llength $rows] / 2.0}]
        return [expr {sqrt($dx * $dx + $dy * $dy)}]
    }

    test rows-grid-ref-1 {sweep: but for the centre slot of an odd branch, no slot nearer the centre than the reference's farthest holds another branch's whole unit} -body {
        set bad {}
        foreach c $sweep {
            lassign $c r nf n
            set rows [grid {*}$c]
            set far 0.0
            set near 1e9
            set ri 0
            foreach row $rows {
                for {set i 0} {$i < [llength $row]} {incr i $nf} {
                    set slot [lrange $row $i [expr {$i + $nf - 1}]]
                    set d [slotdist $rows $nf $ri $i]
                    if {"A" in $slot} { set far [expr {max($far, $d)}] } elseif {[llength [lsort -unique $slot]] == 1 && $d > 1e-9} {
                        set near [expr {min($near, $d)}]
                    }
                }
                incr ri
            }
            if {$far > $near + 1e-9} { lappend bad "$c: reference at [format %.3f $far] slots, another unit at [format %.3f $near]" }
        }
        set bad
    } -result {}

    test rows-grid-quarters-1 {even rows and slots a row, both orders: each branch of 4 or more units has as many fingers left and right of the centre column in the lower half, within one unit} -body {
        set bad {}
        foreach c {{{1 1 2 4 8 16 32} 2 8} {{32 16 8 4 2 1 1} 2 8} {{1 1 2 4 8 16 32} 2 4} {{1 3 5 7} 2 4} {{7 5 3 1} 2 4}} {
            lassign $c r nf n
            set rows [grid {*}$c]
            set F [llength [lindex $rows 0]]
            foreach k [sic::plan::letters [llength $r]] v $r {
                if {$v < 4} continue
                set left 0; set right 0
                foreach row [lrange $rows 0 [expr {$n / 2 - 1}]] {
                    incr left [count [lrange $row 0 [expr {$F / 2 - 1}]] $k]
                    incr right [count [lrange $row [expr {$F / 2}] end] $k]
                }
                if {abs($left - $right) > $nf} { lappend bad "$c $k: left $left right $right" }
            }
        }
        set bad
    } -result {}

    # --- the runs of the rows ---

    test rows-runs-segruns-1 {segruns: a break forced between two fingers of one unit; each piece planned alone} -body {
        list [sic::plan::segruns {C C A B C C} {}] [sic::plan::segruns {C C A B C C} {1}]
    } -result {{{{S D S D} {C C A}} {{D S D S} {B C C}}} {{{D S} C} {{D S D} {C A}} {{D S D S} {B C C}}}}

    test rows-runs-bounds-1 {bounds and mirror_runs: the boundaries of the runs; the mirror image's are F - b} -body {
        set runs [sic::plan::segruns {C C A B C C} {}]
        list [sic::plan::bounds $runs] [sic::plan::bounds [sic::plan::mirror_runs $runs]] \
            [sic::plan::mirror_runs $runs]
    } -result {3 3 {{{S D S D} {C C B}} {{D S D S} {A C C}}}}

    test rows-runs-palruns-1 {palruns: a palindrome planned from the centre outward, mirror-symmetric; with the centre a break, two runs} -body {
        set seq {C C A A C C}
        list [sic::plan::palruns $seq {}] [sic::plan::palruns $seq {3}]
    } -result {{{{S D S D S D S} {C C A A C C}}} {{{S D S D} {C C A}} {{D S D S} {A C C}}}}

    test rows-runs-rowruns-1 {rowruns: a break that one row needs (3) is drawn in every row, its mirror (1) too; the set grows to a fixed point} -body {
        set rows [list {C C A B} {B A C C}]
        lassign [sic::plan::rowruns $rows] runs breaks
        list $breaks [lmap r $runs {sic::plan::bounds $r}] [lindex $runs 0]
    } -result {{1 3} {{1 3} {1 3}} {{{D S} C} {{D S D} {C A}} {{D S} B}}}

    test rows-runs-rowruns-2 {rowruns: rows that are not point-symmetric, or an odd middle row, are an error} -body {
        list [catch {sic::plan::rowruns {{A B} {A B}}} m1] $m1 [catch {sic::plan::rowruns {{A} {B A B} {A}}} m2] $m2
    } -result {1 {sic::plan::rowruns: row 1 is not row 0 reversed} 1 {sic::plan::rowruns: the middle row has an odd finger count}}

    test rows-runs-dummyruns-1 {dummyruns: strips alternate from the body (kind D) to the source (S) in each run} -body {
        sic::plan::dummyruns 5 {2}
    } -result {{{D S D} {D D}} {{D S D S} {D D D}}}

    test rows-runs-dummy-nets-1 {a dummy row in mosrow: strips B S B S ..., every finger's gate on B, drain S, source B} -body {
        set p [sic::plan::mosrow -dev [sic::kit::device nfet_g5v0d10v5] -w 1 -l 0.5 \
            -runs [sic::plan::dummyruns 4 {}] -dummies 0 -nets {} -source S -body B -below S -above S]
        list [lmap x [dict get $p strips] {dict get $x net}] [dict keys [dict get $p devices]]
    } -result {{B S B S B} {{S B B B}}}

    # --- what a row count accepts and refuses ---

    test rows-grid-refuse-1 {{1 1 2} (4 units): -rows 4 accepted; -rows 5 and -rows 3 refused, code SIC ROWS} -body {
        list [llength [grid {1 1 2} 2 4]] \
            [catch {grid {1 1 2} 2 5} m opts] [dict get $opts -errorcode] \
            [catch {grid {1 1 2} 2 3} m opts] [dict get $opts -errorcode]
    } -result {4 1 {SIC ROWS 5 4} 1 {SIC ROWS 3 4}}

    test rows-grid-refuse-2 {-rows 2: {1 1 2} (4 units) accepted, {1 1 3} (5 units, one past) refused} -body {
        list [llength [grid {1 1 2} 2 2]] [catch {grid {1 1 3} 2 2} m opts] [dict get $opts -errorcode]
    } -result {2 1 {SIC ROWS 2 5}}

    test rows-grid-refuse-0 {-rows 0: refused, code SIC ROWS (no row holds the units)} -body {
        list [catch {grid {1 1 2} 2 0} m opts] [dict get $opts -errorcode]
    } -result {1 {SIC ROWS 0 4}}

    test rows-grid-refuse-3 {-nf 1: a branch of one finger refused, the first such branch named, in both orders} -body {
        lmap r {{2 1 1} {1 1 2}} {
            catch {grid $r 1 2} m opts
            dict get $opts -errorcode
        }
    } -result {{SIC ODD B 1 1} {SIC ODD A 1 1}}

    variable outdir0 [sic::outdir]

    # bad ARGS: {rc message files}: sic::mirror ARGS into an empty folder.
    proc bad {args} {
        variable outdir0
        set dir [sictest::tmpdir rows-calls]
        sic::outdir $dir
        set rc [catch {sic::mirror {*}$args} msg]
        sic::outdir $outdir0
        return [list $rc $msg [sictest::listing $dir]]
    }

    test rows-call-divide-1 {-ratio {1 1 2} -rows 3: error names -rows 3, the 4 units and the row counts that divide them; no file} -body {
        bad -dev nfet_g5v0d10v5 -ratio {1 1 2} -rows 3
    } -result {1 {sic::mirror: option -rows 3: the 4 units of -ratio {1 1 2} do not fill 3 rows of whole units; -rows must divide 4 (1, 2 or 4)} {}}

    test rows-call-divide-2 {-ratio {1 2 4 8} -rows 4 (15 units): refused naming 1, 3, 5 or 15; no file} -body {
        bad -dev nfet_g5v0d10v5 -ratio {1 2 4 8} -rows 4
    } -result {1 {sic::mirror: option -rows 4: the 15 units of -ratio {1 2 4 8} do not fill 4 rows of whole units; -rows must divide 15 (1, 3, 5 or 15)} {}}

    test rows-call-odd-1 {-nf 1 -ratio {2 1 1} -rows 2: error names -rows 2 and the branch D1; no file} -body {
        bad -dev nfet_g5v0d10v5 -ratio {2 1 1} -nf 1 -rows 2
    } -result {1 {sic::mirror: option -rows 2 -pattern centroid: branch D1 has 1 finger (1 unit of -nf 1); a point-symmetric array needs an even count (ratio x nf) in every branch (-ratio {2 1 1} -nf 1)} {}}

    test rows-call-odd-2 {-nf 1 -ratio {1 1 2} -rows 2 (the other order): names D0; no file} -body {
        lrange [bad -dev nfet_g5v0d10v5 -ratio {1 1 2} -nf 1 -rows 2] 0 1
    } -result {1 {sic::mirror: option -rows 2 -pattern centroid: branch D0 has 1 finger (1 unit of -nf 1); a point-symmetric array needs an even count (ratio x nf) in every branch (-ratio {1 1 2} -nf 1)}}

    test rows-call-pattern-1 {-pattern interdigit and sidebyside with -rows 2: error names -rows and the pattern; no file} -body {
        lmap p {interdigit sidebyside} { bad -dev nfet_g5v0d10v5 -ratio {1 1 2} -pattern $p -rows 2 }
    } -result {{1 {sic::mirror: option -rows 2: -pattern interdigit draws one row; -rows 2 and more take -pattern centroid} {}} {1 {sic::mirror: option -rows 2: -pattern sidebyside draws one row; -rows 2 and more take -pattern centroid} {}}}

    test rows-call-value-1 {-rows 0, -rows 1.5, -rows x, -rows 02: not a positive integer; no file} -body {
        lmap v {0 1.5 x 02} { bad -dev nfet_g5v0d10v5 -ratio {1 1 2} -rows $v }
    } -result {{1 {sic::mirror: option -rows must be a positive integer (given: 0)} {}} {1 {sic::mirror: option -rows must be a positive integer (given: 1.5)} {}} {1 {sic::mirror: option -rows must be a positive integer (given: x)} {}} {1 {sic::mirror: option -rows must be a positive integer (given: 02)} {}}}

    # --- -rows 1 is the one-row cell ---

    test rows-one-1 {-rows 1 and no -rows: the same plan (shapes, labels, devices, letters), the same default name} -body {
        set ref {-dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid}
        set a [plan {*}$ref]
        set b [plan {*}$ref -rows 1]
        list [expr {[dict get $a shapes] eq [dict get $b shapes]}] \
            [expr {[dict get $a labels] eq [dict get $b labels]}] \
            [expr {[dict get $a devices] eq [dict get $b devices]}] \
            [expr {[dict get $a letters] eq [dict get $b letters]}] \
            [dict get [sic::mirror_options [concat $ref -rows 1]] name]
    } -result {1 1 1 1 mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid}

    test rows-one-2 {-rows 1: the .spice and .sym written in tclsh are the texts of the call without -rows, byte for byte, the call line without -rows} -body {
        set ref {-dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -pattern centroid}
        set d1 [sictest::tmpdir rows-one]
        set d2 [sictest::tmpdir rows-one]
        sic::outdir $d1
        sic::mirror {*}$ref
        sic::outdir $d2
        sic::mirror {*}$ref -rows 1
        sic::outdir $outdir0
        set name mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid
        list [expr {[sictest::snapshot $d1] eq [sictest::snapshot $d2]}] \
            [lindex [split [sictest::read [file join $d2 $name.spice]] \n] 1]
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 {* sic::mirror -dev nfet_g5v0d10v5 -w 2 -l 2 -ratio {1 1 4} -nf 2 -pattern centroid -dummies 1 -name mirror_nfet_g5v0d10v5_w2_l2_r1_1_4_centroid}}

    # --- the drawn rows ---

    # xs PLAN ROW: the x0 of each finger of row ROW (index from the bottom).
    proc xs {p row} { lmap f [dict get $p fingers] {expr {[dict get $f row] == $row ? [dict get $f x0] : [continue]}} }

    test rows-geom-xs-1 {the three points: finger i of every row (dummy rows included) at one x} -body {
        lmap args [list $small $mid $dac] {
            set p [plan {*}$args]
            set n [llength [dict get $p rows]]
            set first [xs $p 0]
            set same 1
            for {set r 1} {$r < $n} {incr r} { if {[xs $p $r] ne $first} { set same 0 } }
            list $n [llength $first] $same
        }
    } -result {{4 6 1} {7 14 1} {10 18 1}}

    test rows-geom-rows-1 {the three points: dummy rows of dummies only at the bottom and at the top; active rows end on -dummies dummies} -body {
        lmap args [list $small $mid $dac] nd {1 2 1} {
            set rows [dict get [plan {*}$args] rows]
            set bad {}
            foreach row [concat [lrange $rows 0 [expr {$nd - 1}]] [lrange $rows end-[expr {$nd - 1}] end]] {
                if {[lsort -unique $row] ne "D"} { lappend bad $row }
            }
            foreach row [lrange $rows $nd end-$nd] {
                if {[lrange $row 0 [expr {$nd - 1}]] ne [lrepeat $nd D] || [lrange $row end-[expr {$nd - 1}] end] ne [lrepeat $nd D]
                        || "D" in [lrange $row $nd end-$nd]} { lappend bad $row }
            }
            set bad
        }
    } -result {{} {} {}}

    test rows-geom-taps-1 {the three points: each row's upper tap is the next row's lower tap (rows + 1 tap rectangles)} -body {
        lmap args [list $small $mid $dac] {
            set p [plan {*}$args]
            set layer [dict get [sic::kit::device [lindex $args 1]] tap]
            set taps [lsort -unique [lmap s [dict get $p shapes] {expr {[lindex $s 0] eq $layer ? $s : [continue]}}]]
            list [llength [dict get $p rows]] [llength $taps]
        }
    } -result {{4 5} {7 8} {10 11}}

    # drawn_centroids PLAN -> dict letter -> {X Y}: the mean channel centre of each branch's
    # fingers (um); the array's centre under key centre.
    proc drawn_centroids {p w} {
        set sx [dict create]; set sy [dict create]; set n [dict create]
        set all {}
        foreach f [dict get $p fingers] {
            set k [dict get $f letter]
            if {$k eq "D"} continue
            set x [expr {([dict get $f x0] + [dict get $f x1]) / 2.0}]
            set y [expr {[dict get $f y0] + $w / 2.0}]
            dict set sx $k [expr {([dict exists $sx $k] ? [dict get $sx $k] : 0.0) + $x}]
            dict set sy $k [expr {([dict exists $sy $k] ? [dict get $sy $k] : 0.0) + $y}]
            dict incr n $k
            lappend all $x $y
        }
        set xs [lmap {x y} $all {set x}]; set ys [lmap {x y} $all {set y}]
        set out [dict map {k s} $sx {list [expr {$s / [dict get $n $k]}] [expr {[dict get $sy $k] / [dict get $n $k]}]}]
        dict set out centre [list [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}] \
            [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]]
        return $out
    }

    test rows-geom-centroid-1 {drawn, the three points and the sweep at -nf 2 (both orders): every branch's centroid on the array's centre, x and y within 1e-6 um} -body {
        set calls [list $small $mid $dac]
        foreach c $sweep {
            lassign $c r nf n
            lappend calls [list -dev nfet_g5v0d10v5 -w 1 -l 0.5 -ratio $r -nf $nf -rows $n]
        }
        set bad {}
        foreach args $calls {
            set w [dict get $args -w]
            set c [drawn_centroids [plan {*}$args] $w]
            lassign [dict get $c centre] cx cy
            dict for {k xy} $c {
                lassign $xy x y
                if {abs($x - $cx) > 1e-6 || abs($y - $cy) > 1e-6} { lappend bad "$args $k: ($x, $y), centre ($cx, $cy)" }
            }
        }
        set bad
    } -result {}

    test rows-geom-breaks-1 {the 6-bit array: the break inside the shared slot of D0 and D1 and its mirror: boundaries 7 and 9 in every row} -body {
        set p [plan {*}$dac]
        list [dict get $p breaks] [llength [lsort -unique [lmap r [dict get $p rows] {llength $r}]]]
    } -result {{7 9} 1}

    test rows-geom-grid-1 {the three points: every shape and label coordinate on the 0.005 um grid, x0 < x1, y0 < y1} -body {
        set bad {}
        foreach args [list $small $mid $dac] {
            set p [plan {*}$args]
            foreach s [concat [dict get $p shapes] [dict get $p labels]] {
                lassign $s layer x0 y0 x1 y1
                foreach v [list $x0 $y0 $x1 $y1] {
                    if {![sictest::ongrid $v]} { lappend bad "$layer $v" }
                }
                if {$x0 >= $x1 || $y0 >= $y1} { lappend bad "empty $s" }
            }
        }
        lrange $bad 0 9
    } -result {}

    test rows-route-shield-1 {small and mid: no metal1, metal2, mcon or via1 within 0.38 um of any diffusion rectangle} -body {
        set bad {}
        foreach args [list $small $mid] {
            set p [plan {*}$args]
            set diff [dict get [sic::kit::device [lindex $args 1]] diff]
            set ds [lmap s [dict get $p shapes] {expr {[lindex $s 0] eq $diff ? $s : [continue]}}]
            foreach s [dict get $p shapes] {
                lassign $s layer x0 y0 x1 y1
                if {$layer ni {metal1 metal2 mcon via1}} continue
                foreach d $ds {
                    lassign $d - dx0 dy0 dx1 dy1
                    if {$x0 < $dx1 + 0.38 - 1e-9 && $x1 > $dx0 - 0.38 + 1e-9 && $y0 < $dy1 + 0.38 - 1e-9 && $y1 > $dy0 - 0.38 + 1e-9} {
                        lappend bad "$s near $d"
                        break
                    }
                }
            }
        }
        set bad
    } -result {}

    # pieces PLAN -> dict net -> number of separate pieces of its wiring (sictest::netshapes'
    # joining rules; diffusion and taps join nothing).
    proc pieces {p} {
        set n [sictest::netshapes $p]
        set out [dict create]
        dict for {net shapes} $n {
            set k [llength $shapes]
            set parent {}
            for {set i 0} {$i < $k} {incr i} { lappend parent $i }
            set roles [lmap s $shapes {sictest::netlayer [lindex $s 0]}]
            for {set i 0} {$i < $k} {incr i} {
                lassign [lindex $shapes $i] - ax0 ay0 ax1 ay1
                for {set j [expr {$i + 1}]} {$j < $k} {incr j} {
                    lassign [lindex $shapes $j] - bx0 by0 bx1 by1
                    if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} continue
                    if {![sictest::joins [lindex $roles $i] [lindex $roles $j]]} continue
                    set a $i; while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
                    set b $j; while {[lindex $parent $b] != $b} { set b [lindex $parent $b] }
                    if {$a != $b} { lset parent $a $b }
                }
            }
            set roots {}
            for {set i 0} {$i < $k} {incr i} {
                set a $i; while {[lindex $parent $a] != $a} { set a [lindex $parent $a] }
                if {$a ni $roots} { lappend roots $a }
            }
            dict set out $net [llength $roots]
        }
        return $out
    }

    test rows-route-nets-1 {small and mid: every shape on one pin's net (no two labels on one net), every pin a net, each net one piece (the columns join the rows)} -body {
        lmap args [list $small $mid] {
            set p [plan {*}$args]
            set k [pieces $p]
            list [lsort [dict keys $k]] [lsort -unique [dict values $k]]
        }
    } -result {{{B D0 D1 D2 G S} 1} {{B D0 D1 D2 D3 G S} 1}}

    test rows-route-pieces-1 {the check sees an open: the small array without its D1 column has D1 in two pieces} -body {
        set p [plan {*}$small]
        lassign [lsearch -index 0 -inline [dict get $p columns] D1] - xc w
        set shapes [lmap s [dict get $p shapes] {
            lassign $s layer x0 y0 x1 y1
            expr {$layer eq "metal1" && abs(($x0 + $x1) / 2.0 - $xc) < 1e-6 && $x1 - $x0 < 0.3 ? [continue] : $s}
        }]
        dict set p shapes $shapes
        dict get [pieces $p] D1
    } -result 2

    test rows-route-columns-1 {the three points: a column a net (S, G, then the drains), S 0.25 um a row wide, each a via1 at every track of its net} -body {
        lmap args [list $small $mid $dac] {
            set p [plan {*}$args]
            set bad {}
            foreach c [dict get $p columns] {
                lassign $c net xc w
                set vias [lmap s [dict get $p shapes] {
                    lassign $s layer x0 y0 x1 y1
                    expr {$layer eq "via1" && abs(($x0 + $x1) / 2.0 - $xc) < 1e-6 ? [format %.3f [expr {($y0 + $y1) / 2.0}]] : [continue]}
                }]
                set want [lmap t [dict get $p tracks] {expr {[lindex $t 0] eq $net ? [format %.3f [expr {([lindex $t 1] + [lindex $t 2]) / 2.0}]] : [continue]}}]
                if {[lsort -real $vias] ne [lsort -real $want]} { lappend bad "$net: vias at $vias" }
            }
            list [lmap c [dict get $p columns] {lindex $c 0}] [lindex [dict get $p columns] 0 2] $bad
        }
    } -result {{{S G D0 D1 D2} 0.500 {}} {{S G D0 D1 D2 D3} 0.750 {}} {{S G D0 D1 D2 D3 D4 D5 D6} 2.000 {}}}

    test rows-route-sides-1 {the 6-bit array: every active row has the tracks of the one-row mirror (sic::mirror_sides), the dummy rows S alone} -body {
        set p [plan {*}$dac]
        list [dict get $p sides] [sic::mirror_sides {1 1 2 4 8 16 32}] \
            [lsort -unique [lmap t [dict get $p tracks] {lindex $t 0}]]
    } -result {{below {S D0 D2 D3 D4 D5 D6 G} above {S D1 D2 D3 D4 D5 D6 G}} {below {S D0 D2 D3 D4 D5 D6 G} above {S D1 D2 D3 D4 D5 D6 G}} {D0 D1 D2 D3 D4 D5 D6 G S}}

    # --- views ---

    # spice ARGS: the .spice text sic::mirror ARGS writes.
    proc spice {args} {
        set o [sic::mirror_options $args]
        set p [sic::mirror_plan $o]
        set keys [expr {[dict get $o rows] == 1 ? {dev w l ratio nf pattern dummies name} : {dev w l ratio nf pattern rows dummies name}}]
        return [sic::views::spice [dict get $o name] [dict get $p pins] [dict get $p devices] \
            [dict get $p model] [dict get $o w] [dict get $o l] [sic::views::call sic::mirror $o $keys]]
    }

    test rows-spice-1 {the 6-bit array: m = ratio x nf a branch; the dummies (S B B B) 36 of the dummy rows and 16 at the row ends} -body {
        lmap d [sictest::spice_devices [spice {*}$dac]] {
            list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d m]
        }
    } -result {{D0 G S 2} {D1 G S 2} {D2 G S 4} {D3 G S 8} {D4 G S 16} {D5 G S 32} {D6 G S 64} {S B B 52}}

    test rows-spice-2 {mid (-dummies 2): the outer dummies with every terminal on B, the others between S and B} -body {
        lmap d [sictest::spice_devices [spice {*}$mid]] {
            list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d m]
        }
    } -result {{B B B 6} {D0 G S 2} {D1 G S 4} {D2 G S 8} {D3 G S 16} {S B B 62}}

    test rows-name-1 {the 6-bit array's default name carries _rows8; the call line -rows 8} -body {
        set o [sic::mirror_options $dac]
        list [dict get $o name] [lindex [split [spice {*}$dac] \n] 1]
    } -result {mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid {* sic::mirror -dev nfet_g5v0d10v5 -w 5 -l 7 -ratio {1 1 2 4 8 16 32} -nf 2 -pattern centroid -rows 8 -dummies 1 -name mirror_nfet_g5v0d10v5_w5_l7_r1_1_2_4_8_16_32_rows8_centroid}}

    test rows-pins-1 {pins D0 .. Dn G S B} -body {
        lmap args [list $small $mid $dac] { dict get [plan {*}$args] pins }
    } -result {{D0 D1 D2 G S B} {D0 D1 D2 D3 G S B} {D0 D1 D2 D3 D4 D5 D6 G S B}}

    # --- Magic: small and mid drawn, their DRC count, ports and views ---

    variable magic {}
    proc magic {} {
        variable magic
        variable small
        variable mid
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir rows-magic]
        set body "    sic::outdir [list $root]\n"
        foreach args [list $small $mid] {
            set name [dict get $args -name]
            append body "    sic::mirror $args\n"
            append body "    load $name -silent\n    select top cell\n    drc check\n    drc catchup\n"
            append body "    sictest_out drc_$name \[drc list count total\]\n"
        }
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        return $magic
    }

    test rows-magic-drc-1 {in Magic: small and mid drawn with 0 DRC errors (Magic's sky130A rules)} -body {
        list [dict get [magic] drc_mirror_rows_small] [dict get [magic] drc_mirror_rows_mid]
    } -result {0 0}

    test rows-magic-views-1 {in Magic: .mag ports, .spice pins and .sym pins in one order; the .spice and .sym equal the texts tclsh writes} -body {
        set root [dict get [magic] root]
        set dir [sictest::tmpdir rows-tclsh]
        sic::outdir $dir
        set out {}
        foreach args [list $small $mid] {
            set name [dict get $args -name]
            sic::mirror {*}$args
            set mag [sictest::read [file join $root $name.mag]]
            lappend out [list [sictest::mag_pins $mag] \
                [expr {[sictest::mag_pins $mag] eq [sictest::spice_pins [sictest::read [file join $root $name.spice]]]}] \
                [expr {[sictest::mag_pins $mag] eq [sictest::sym_pins [sictest::read [file join $root $name.sym]]]}] \
                [expr {[sictest::read [file join $root $name.spice]] eq [sictest::read [file join $dir $name.spice]]}] \
                [expr {[sictest::read [file join $root $name.sym]] eq [sictest::read [file join $dir $name.sym]]}]]
        }
        set out
    } -cleanup {
        sic::outdir $outdir0
    } -result {{{D0 D1 D2 G S B} 1 1 1 1} {{D0 D1 D2 D3 G S B} 1 1 1 1}}

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::rowstest
