# Tests of sic::pnparray (lib/pnparray.tcl sic::pnparray_options, sic::pnparray_roles,
# sic::pnparray_plan, sic::pnparray): the default name, the roles of the grid (the
# single unit in the middle, the dummies in the outer rings), the emitters' centroids
# and pitch, the units per pin in the plan and in the drawn .spice (1 on E1, N on EN,
# the dummies' emitters on B), the pins of the three views, and bad calls (a Tcl error
# naming the option and the value, no file in the outdir).
# pnparray-* plan tests run in tclsh. pnparray-magic-*, pnparray-mag-* and
# pnparray-spice-* draw in one Magic run (temporary folder). Without magic on PATH they
# fail. The extracted cells are compared with their .spice by the sign-off's LVS, not
# here.
# Reference call (lib/points.tcl):
#   sic::pnparray -dev pnp_05v5 -n 8 -pattern 1-in-8
#
# Drawn cells (folder cells/), the points of lib/points.tcl:
#   pnparray_pnp_05v5_1in8   the reference call (default name)      3 x 3, E1 and E8
#   pnp_1in24                -n 24 -pattern 1-in-24                  5 x 5, E1 and E24
#   pnp_dummy                -n 8 -pattern 1-in-8 -dummies 1         5 x 5, E1, E8, 16 D
# and in folder emitter/: pnparray_pnp_05v5_1in8_e0p68, the reference with -emitter 0p68.
#
# Number forms: -n and -dummies take plain decimal integers only (010, 0x8, +8 and
# 0x1 are errors naming the option), so the EN pin and the default name never carry
# another spelling.
#   pnparray-spice-header-2: sic::pnparray writes the call line of the .spice header
#     without -emitter: a -emitter 0p68 cell's header reads as the 3p40 call.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::pnparraytest {
    namespace import ::tcltest::*

    variable ref {-dev pnp_05v5 -n 8 -pattern 1-in-8}
    variable refname pnparray_pnp_05v5_1in8
    # the name the library builds for the reference call (pnparray-name-1 checks it)
    variable drawnref [dict get [sic::pnparray_options $ref] name]
    variable p24 {-dev pnp_05v5 -n 24 -pattern 1-in-24 -name pnp_1in24}
    variable pdummy {-dev pnp_05v5 -n 8 -pattern 1-in-8 -dummies 1 -name pnp_dummy}
    variable e0p68 {-dev pnp_05v5 -n 8 -pattern 1-in-8 -emitter 0p68}
    variable e0p68name [dict get [sic::pnparray_options $e0p68] name]

    # The drawn cells: name, call.
    variable drawn [list $drawnref $ref pnp_1in24 $p24 pnp_dummy $pdummy]

    # The sweep of the plan tests: N (s x s = N + 1), dummy rings, emitter.
    variable sweep {
        {8 0 3p40}  {8 1 3p40}  {8 2 3p40}  {24 0 3p40} {24 1 3p40} {24 2 3p40}
        {48 0 3p40} {48 1 3p40} {48 2 3p40} {8 0 0p68}  {8 2 0p68}  {24 1 0p68}
    }
    # unit pitch (um) of each emitter: emitter + 2 x (0.96 + 0.2) + 2.0
    variable pitch {3p40 7.72 0p68 5.0}

    # sweep_plan C: the plan of sweep point C.
    proc sweep_plan {c} {
        lassign $c n k e
        return [sictest::pnparray_plan -dev pnp_05v5 -n $n -pattern 1-in-$n -dummies $k -emitter $e]
    }

    # want_role S K I J: the role of row I, column J of an (S + 2K)-square grid: D in
    # the K outer rings, 1 in the middle, N elsewhere (written apart from the library).
    proc want_role {s k i j} {
        set t [expr {$s + 2 * $k}]
        set ring [tcl::mathfunc::min $i $j [expr {$t - 1 - $i}] [expr {$t - 1 - $j}]]
        if {$ring < $k} { return D }
        if {$i == ($t - 1) / 2 && $j == ($t - 1) / 2} { return 1 }
        return N
    }

    # rects PLAN LAYER: the plan's rectangles of LAYER, {x0 y0 x1 y1} each, in plan order.
    proc rects {p layer} {
        set out {}
        foreach s [dict get $p shapes] {
            if {[lindex $s 0] eq $layer} { lappend out [lrange $s 1 4] }
        }
        return $out
    }

    # centre R: the centre {x y} of the rectangle R.
    proc centre {r} {
        lassign $r x0 y0 x1 y1
        return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }

    # --- options (tclsh) ---

    test pnparray-name-1 {reference call: default name pnparray_pnp_05v5_1in8} -body {
        set drawnref
    } -result $refname

    test pnparray-name-2 {default names: N, then _dK for K dummy rings, then _e0p68 for the small emitter} -body {
        lmap a {
            {-n 24 -pattern 1-in-24}
            {-n 8 -pattern 1-in-8 -dummies 1}
            {-n 8 -pattern 1-in-8 -emitter 0p68}
            {-n 48 -pattern 1-in-48 -dummies 2 -emitter 0p68}
            {-n 8 -pattern 1-in-8 -emitter 3p40 -dummies 0}
        } { dict get [sic::pnparray_options [concat {-dev pnp_05v5} $a]] name }
    } -result {pnparray_pnp_05v5_1in24 pnparray_pnp_05v5_1in8_d1 pnparray_pnp_05v5_1in8_e0p68 pnparray_pnp_05v5_1in48_d2_e0p68 pnparray_pnp_05v5_1in8}

    # The default name holds every option that changes the drawing, so calls that draw
    # different cells never share a name.
    test pnparray-name-3 {calls that differ only in -n, only in -dummies, or only in -emitter get different default names} -body {
        lmap {a b} {
            {-n 8 -pattern 1-in-8}    {-n 24 -pattern 1-in-24}
            {-dummies 1}              {-dummies 2}
            {-emitter 3p40}           {-emitter 0p68}
        } {
            expr {[dict get [sic::pnparray_options [concat {-dev pnp_05v5} $a]] name]
                ne [dict get [sic::pnparray_options [concat {-dev pnp_05v5} $b]] name]}
        }
    } -result {1 1 1}

    test pnparray-name-4 {-name given: the cell takes that name} -body {
        dict get [sic::pnparray_options $pdummy] name
    } -result pnp_dummy

    test pnparray-defaults-1 {-dev alone: -n 8 -pattern 1-in-8 -dummies 0 -emitter 3p40} -body {
        set o [sic::pnparray_options {-dev pnp_05v5}]
        lmap k {n pattern dummies emitter name} { dict get $o $k }
    } -result {8 1-in-8 0 3p40 pnparray_pnp_05v5_1in8}

    # --- roles of the grid ---

    test pnparray-roles-1 {every cell's role: D in the K outer rings, 1 in the middle, N elsewhere (row-major)} -body {
        set bad {}
        foreach s {3 5 7 9} {
            foreach k {0 1 2} {
                set t [expr {$s + 2 * $k}]
                set roles [sic::pnparray_roles $s $k]
                if {[llength $roles] != $t * $t} { lappend bad "$s $k: [llength $roles] cells"; continue }
                for {set i 0} {$i < $t} {incr i} {
                    for {set j 0} {$j < $t} {incr j} {
                        set got [lindex $roles [expr {$i * $t + $j}]]
                        set want [want_role $s $k $i $j]
                        if {$got ne $want} { lappend bad "s $s k $k row $i column $j: $got, not $want" }
                    }
                }
            }
        }
        set bad
    } -result {}

    test pnparray-roles-2 {role counts: one 1, N = s x s - 1, D = (s + 2K)^2 - s x s} -body {
        lmap c $sweep {
            lassign $c n k
            set s [expr {int(round(sqrt($n + 1)))}]
            set t [expr {$s + 2 * $k}]
            set got [sictest::tally [dict get [sweep_plan $c] roles]]
            set want [dict create 1 1 N $n]
            if {$k} { dict set want D [expr {$t * $t - $s * $s}] }
            expr {$got eq [sictest::tally [concat {*}[lmap {r m} $want {lrepeat $m $r}]]] ? 1 : "$c: $got"}
        }
    } -result {1 1 1 1 1 1 1 1 1 1 1 1}

    test pnparray-roles-3 {reference: 3 x 3, the single unit in the middle} -body {
        set p [sictest::pnparray_plan {*}$ref]
        list [dict get $p side] [dict get $p roles]
    } -result {3 {N N N N 1 N N N N}}

    test pnparray-roles-4 {pnp_dummy: 5 x 5, the outer ring all D, 1 in the middle} -body {
        set p [sictest::pnparray_plan {*}$pdummy]
        list [dict get $p side] [dict get $p roles]
    } -result {5 {D D D D D D N N N D D N 1 N D D N N N D D D D D D}}

    test pnparray-roles-5 {pnp_1in24: 5 x 5, no D, 1 at row 2 column 2 (index 12)} -body {
        set roles [dict get [sictest::pnparray_plan {*}$p24] roles]
        list [llength $roles] [lsearch -all -exact $roles 1] [lsearch -all -exact $roles D]
    } -result {25 12 {}}

    # --- plan geometry: emitters, bases, pitch, centroid ---

    test pnparray-emitters-1 {one square pdiff emitter and one pnp base per cell; emitter side of -emitter (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set e [expr {[lindex $c 2] eq "3p40" ? 3.40 : 0.68}]
            set n [llength [dict get $p roles]]
            set em [rects $p pdiff]
            if {[llength $em] != $n || [llength [rects $p pnp]] != $n} {
                lappend bad "$c: [llength $em] emitters, [llength [rects $p pnp]] bases, $n cells"
            }
            foreach r $em {
                lassign $r x0 y0 x1 y1
                if {abs($x1 - $x0 - $e) > 1e-6 || abs($y1 - $y0 - $e) > 1e-6} { lappend bad "$c: emitter $r" }
            }
        }
        set bad
    } -result {}

    test pnparray-pitch-1 {emitter centres on a square grid: s + 2K columns and rows, pitch 7.72 um (3p40) or 5.00 um (0p68)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set t [dict get $p side]
            set pp [dict get $pitch [lindex $c 2]]
            set cs [lmap r [rects $p pdiff] {centre $r}]
            foreach axis {0 1} {
                set vs [lsort -unique -real [lmap q $cs {lindex $q $axis}]]
                if {[llength $vs] != $t} { lappend bad "$c axis $axis: [llength $vs] lines"; continue }
                for {set i 1} {$i < $t} {incr i} {
                    if {abs([lindex $vs $i] - [lindex $vs $i-1] - $pp) > 1e-6} { lappend bad "$c axis $axis: $vs" }
                }
            }
        }
        set bad
    } -result {}

    test pnparray-centroid-1 {the N emitters' mean centre and the dummies' equal the single emitter's centre (1e-6 um)} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set sum [dict create]
            foreach r [rects $p pdiff] role [dict get $p roles] {
                lassign [centre $r] x y
                dict lappend sum $role [list $x $y]
            }
            lassign [lindex [dict get $sum 1] 0] x1 y1
            foreach role [dict keys $sum] {
                set pts [dict get $sum $role]
                set mx [expr {[tcl::mathop::+ {*}[lmap q $pts {lindex $q 0}]] / double([llength $pts])}]
                set my [expr {[tcl::mathop::+ {*}[lmap q $pts {lindex $q 1}]] / double([llength $pts])}]
                if {abs($mx - $x1) > 1e-6 || abs($my - $y1) > 1e-6} {
                    lappend bad "$c $role: ($mx, $my), single unit ($x1, $y1)"
                }
            }
        }
        set bad
    } -result {}

    # --- pins, units, model (plan) ---

    test pnparray-pins-1 {plan pins: E1 EN B C, EN = E8, E24, E48} -body {
        lmap n {8 24 48} { dict get [sictest::pnparray_plan -dev pnp_05v5 -n $n -pattern 1-in-$n] pins }
    } -result {{E1 E8 B C} {E1 E24 B C} {E1 E48 B C}}

    test pnparray-units-1 {plan units, one per cell in row-major order: {1 C B E1}, {N C B EN}, a dummy {D C B B}} -body {
        set bad {}
        foreach c $sweep {
            set p [sweep_plan $c]
            set en E[lindex $c 0]
            foreach u [dict get $p units] role [dict get $p roles] {
                set want [dict get [dict create 1 {1 C B E1} N [list N C B $en] D {D C B B}] $role]
                if {$u ne $want} { lappend bad "$c: $u for role $role" }
            }
        }
        set bad
    } -result {}

    test pnparray-model-1 {model: W3p40L3p40 for -emitter 3p40, W0p68L0p68 for 0p68} -body {
        lmap e {3p40 0p68} { dict get [sictest::pnparray_plan {*}$ref -emitter $e] model }
    } -result {sky130_fd_pr__pnp_05v5_W3p40L3p40 sky130_fd_pr__pnp_05v5_W0p68L0p68}

    # --- bad calls ---

    # Bad calls: name, what is wrong, the arguments, the {option value} pairs the
    # message must name (value {}: the option alone), the tcltest constraints.
    proc with {args} {
        variable ref
        return [dict merge $ref $args]
    }
    variable badcalls [list \
        n-mismatch      {-n 7 with -pattern 1-in-8}          [with -n 7]            {{-n 7} {-pattern 1-in-8}} {} \
        n-even-square   {-n 3 -pattern 1-in-3: 4 is no odd square} [with -n 3 -pattern 1-in-3] {{-n 3}} {} \
        pattern-unknown {an unknown pattern spiral}          [with -pattern spiral] {{-pattern spiral}} {} \
        dev-notpnp      {-dev nfet_g5v0d10v5, not a pnp}     [with -dev nfet_g5v0d10v5] {{-dev nfet_g5v0d10v5}} {} \
        dev-nokit       {a device the kit lacks}             [with -dev nokit_pnp]  {{-dev nokit_pnp}}  {} \
        emitter-unknown {-emitter 1p00, not an emitter of the kit} [with -emitter 1p00] {{-emitter 1p00}} {} \
        dummies-three   {-dummies 3, above 2 rings}          [with -dummies 3]      {{-dummies 3}}      {} \
        n-zero          {-n 0}                               [with -n 0]            {{-n 0}}            {} \
    ]
    # Tcl integer forms that are no plain decimal count: errors naming the option.
    variable knownbad [list \
        n-octal         {-n 010 with -pattern 1-in-8: pin E010} [with -n 010]       {{-n 010}} {} \
        n-hex           {-n 0x8 with -pattern 1-in-8: pin E0x8} [with -n 0x8]       {{-n 0x8}} {} \
        n-sign          {-n +8 with -pattern 1-in-8 -name pnp_sign: pin E+8} [with -n +8 -name pnp_sign] {{-n +8}} {} \
        dummies-hex     {-dummies 0x1: default name ..._d0x1} [with -dummies 0x1]   {{-dummies 0x1}} {} \
    ]

    variable outdir0 [sic::outdir]

    foreach {name what args checks cons} [concat $badcalls $knownbad] {
        test pnparray-call-$name-1 "$what: error names [join $checks {, }]; no file" -constraints $cons -body {
            set dir [sictest::tmpdir pnparray-calls]
            sic::outdir $dir
            set rc [catch {sic::pnparray {*}$args} msg]
            sictest::bad_call $rc $msg $checks $dir
        } -cleanup {
            sic::outdir $outdir0
        } -result {}
    }

    test pnparray-call-tclsh-good-1 {the reference call in tclsh: NAME.spice and NAME.sym, no .mag} -body {
        set dir [sictest::tmpdir pnparray-calls]
        sic::outdir $dir
        set rc [catch {sic::pnparray {*}$ref} msg]
        list $rc $msg [sictest::listing $dir]
    } -cleanup {
        sic::outdir $outdir0
    } -result [list 0 $drawnref [list $drawnref.spice $drawnref.sym]]

    # --- Magic run: the bad calls, the three points drawn, the 0p68 reference ---

    variable magic {}
    proc magic {} {
        variable magic
        variable badcalls
        variable drawn
        variable e0p68
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir pnparray-magic]
        set body ""
        foreach {name what args checks cons} $badcalls {
            set dir [file join $root bad $name]
            append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
            append body "    set rc \[catch {sic::pnparray $args} msg\]\n"
            append body "    sictest_out bad-$name \[list \$rc \$msg\]\n"
        }
        set dir [file join $root cells]
        append body "    file mkdir [list $dir]\n    sic::outdir [list $dir]\n"
        foreach {name call} $drawn {
            append body "    sictest_out cell-$name \[sic::pnparray $call\]\n"
        }
        set edir [file join $root emitter]
        append body "    file mkdir [list $edir]\n    sic::outdir [list $edir]\n"
        append body "    sictest_out cell-e0p68 \[sic::pnparray $e0p68\]\n"
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic root $root
        dict set magic cells $dir
        dict set magic emitter $edir
        return $magic
    }

    # view NAME EXT: the text of the drawn NAME.EXT.
    proc view {name ext} {
        return [sictest::read [file join [dict get [magic] cells] $name.$ext]]
    }

    test pnparray-call-tclsh-good-2 {the reference call in tclsh writes the .spice and .sym that Magic writes} -body {
        set dir [sictest::tmpdir pnparray-calls]
        sic::outdir $dir
        sic::pnparray {*}$ref
        lmap ext {spice sym} {
            expr {[sictest::read [file join $dir $drawnref.$ext]] eq [view $drawnref $ext]}
        }
    } -cleanup {
        sic::outdir $outdir0
    } -result {1 1}

    # emitters LINES: the emitter net of each X line (nodes C B E), counted.
    proc emitters {lines} {
        return [sictest::tally [lmap x $lines {lindex [dict get $x nodes] 2}]]
    }

    # want_emitters CALL: the units per emitter net a call's netlist holds: 1 on E1,
    # N on EN, the dummies on B.
    proc want_emitters {call} {
        set o [sic::pnparray_options $call]
        set n [dict get $o n]
        set s [expr {int(round(sqrt($n + 1)))}]
        set t [expr {$s + 2 * [dict get $o dummies]}]
        set want [dict create E1 1 E$n $n]
        if {$t > $s} { dict set want B [expr {$t * $t - $s * $s}] }
        return [sictest::tally [concat {*}[lmap {e m} $want {lrepeat $m $e}]]]
    }

    # header_call TEXT: the words of the call line of a .spice header (`* sic::pnparray ...`).
    proc header_call {text} {
        foreach line [split $text \n] {
            if {[string match "\\* sic::pnparray *" $line]} { return [lrange $line 2 end] }
        }
        error "no call line in the .spice header"
    }

    # options CALL: the options of CALL in a fixed order, for comparison.
    proc options {call} {
        set o [sic::pnparray_options $call]
        return [lmap k {dev n pattern dummies emitter name} { dict get $o $k }]
    }

    foreach {name what args checks cons} $badcalls {
        test pnparray-magic-$name-1 "in Magic, $what: error names [join $checks {, }]; no file" -constraints $cons -body {
            lassign [dict get [magic] bad-$name] rc msg
            sictest::bad_call $rc $msg $checks [file join [dict get [magic] root] bad $name]
        } -result {}
    }

    test pnparray-mag-files-1 {in Magic, the three calls return their names and write .mag .spice .sym} -body {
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

    test pnparray-mag-files-2 {in Magic, the reference call draws pnparray_pnp_05v5_1in8.mag under its default name} -body {
        list [dict get [magic] cell-$refname] [file isfile [file join [dict get [magic] cells] $refname.mag]]
    } -result [list $refname 1]

    foreach {name call} $drawn {
        # the plan's pins; a plan that fails makes the test fail, not the file
        if {[catch {dict get [sictest::pnparray_plan {*}$call] pins} pins]} { set pins "plan error: $pins" }
        test pnparray-mag-pins-$name-1 "$name: .mag ports, .spice pins, .sym pins, plan pins: $pins" -body {
            list [sictest::mag_pins [view $name mag]] [sictest::spice_pins [view $name spice]] \
                [sictest::sym_pins [view $name sym]] [dict get [sictest::pnparray_plan {*}$call] pins]
        } -result [lrepeat 4 $pins]
    }

    test pnparray-mag-pins-2 {the pins of the three points: E1 E8 B C, E1 E24 B C, E1 E8 B C} -body {
        lmap {name call} $drawn { sictest::spice_pins [view $name spice] }
    } -result {{E1 E8 B C} {E1 E24 B C} {E1 E8 B C}}

    test pnparray-mag-ports-1 {.mag ports 1..4 in pin order; E1, EN, B signal, C ground} -body {
        lmap {name call} $drawn {
            set ports [sictest::mag_ports [view $name mag]]
            lmap i [lsort -integer [dict keys $ports]] {
                list $i [lindex [dict get $ports $i] 0] [lindex [dict get $ports $i] end]
            }
        }
    } -result {{{1 E1 signal} {2 E8 signal} {3 B signal} {4 C ground}} {{1 E1 signal} {2 E24 signal} {3 B signal} {4 C ground}} {{1 E1 signal} {2 E8 signal} {3 B signal} {4 C ground}}}

    test pnparray-spice-units-1 {drawn .spice: one X line per cell in row-major order: C B E1 (single), C B EN, C B B (dummy); the model of -emitter} -body {
        set bad {}
        foreach {name call} $drawn {
            set p [sictest::pnparray_plan {*}$call]
            set en [lindex [dict get $p pins] 1]
            set lines [sictest::spice_x [view $name spice]]
            if {[llength $lines] != [llength [dict get $p roles]]} {
                lappend bad "$name: [llength $lines] lines, [llength [dict get $p roles]] cells"
            }
            foreach x $lines role [dict get $p roles] {
                set want [list C B [dict get [dict create 1 E1 N $en D B] $role]]
                if {[dict get $x nodes] ne $want || [dict get $x model] ne "sky130_fd_pr__pnp_05v5_W3p40L3p40"} {
                    lappend bad "$name role $role: [dict get $x name] [dict get $x nodes] [dict get $x model]"
                }
            }
        }
        set bad
    } -result {}

    test pnparray-spice-units-2 {drawn .spice: units per emitter net: 1 on E1, N on EN, the dummies on B} -body {
        lmap {name call} $drawn { expr {[emitters [sictest::spice_x [view $name spice]]] eq [want_emitters $call]} }
    } -result {1 1 1}

    test pnparray-spice-units-3 {drawn .spice of the three points: units per emitter net} -body {
        lmap {name call} $drawn { emitters [sictest::spice_x [view $name spice]] }
    } -result {{E1 1 E8 8} {E1 1 E24 24} {B 16 E1 1 E8 8}}

    test pnparray-spice-model-1 {drawn .spice of the -emitter 0p68 reference: 9 units of sky130_fd_pr__pnp_05v5_W0p68L0p68} -body {
        set text [sictest::read [file join [dict get [magic] emitter] $e0p68name.spice]]
        sictest::tally [lmap x [sictest::spice_x $text] {dict get $x model}]
    } -result {sky130_fd_pr__pnp_05v5_W0p68L0p68 9}

    test pnparray-spice-header-1 {the call line of each drawn .spice header gives the options of the call} -body {
        lmap {name call} $drawn { expr {[options [header_call [view $name spice]]] eq [options $call]} }
    } -result {1 1 1}

    # The call line carries -emitter too.
    test pnparray-spice-header-2 {the -emitter 0p68 cell's .spice header gives -emitter 0p68} -body {
        set text [sictest::read [file join [dict get [magic] emitter] $e0p68name.spice]]
        options [header_call $text]
    } -result [options $e0p68]

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::pnparraytest
