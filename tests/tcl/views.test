# Tests of the sicmatch view writers (lib/views.tcl) and of the views of drawn cells:
# the same pins in the same order in the .spice .subckt line, the .sym pin boxes, the
# plan, and the .mag ports; the device lines (model, W, L, m).
# The views-mag-* tests draw two cells in Magic (one run, temporary folder); without
# magic on PATH they fail.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::viewstest {
    namespace import ::tcltest::*

    # The two cells of the tests: the README call (pfet) and the small nfet point.
    variable cells {
        inp        {-dev pfet_g5v0d10v5 -w 4 -l 1 -nf 8 -pattern ABBA -dummies 2 -name inp}
        pair_small {-dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pair_small}
    }
    variable pins {DA DB GA GB S B}

    # texts NAME: dict plan, spice, sym of cell NAME, written in tclsh.
    proc texts {name} {
        variable cells
        set o [sic::pair_options [dict get $cells $name]]
        set p [sic::pair_plan $o]
        set sp [sic::views::spice $name [dict get $p pins] [dict get $p devices] \
            [dict get $p model] [dict get $o w] [dict get $o l] "sic::pair [dict get $cells $name]"]
        return [dict create plan $p spice $sp sym [sic::views::symbol $name [dict get $p pins]]]
    }

    # drawn: dict dir, listing of the folder Magic drew both cells into (one run).
    variable drawn {}
    proc drawn {} {
        variable drawn
        variable cells
        if {[dict size $drawn]} { return $drawn }
        set dir [sictest::tmpdir views]
        set out [file join $dir out]
        set body "    sic::outdir [list $out]\n"
        dict for {name call} $cells { append body "    sic::pair $call\n" }
        append body "    sictest_out listing \[lsort \[glob -nocomplain -tails -directory [list $out] *\]\]\n"
        append body "    sictest_out done 1\n"
        set res [sictest::magic $dir $body]
        set drawn [dict create dir $out listing [dict get $res listing]]
        return $drawn
    }

    # drawn_text NAME EXT: the text of the drawn NAME.EXT.
    proc drawn_text {name ext} {
        return [sictest::read [file join [dict get [drawn] dir] $name.$ext]]
    }

    # --- pins of the written texts (tclsh) ---

    test views-spice-pins-1 {.subckt line: the plan's pins, in order} -body {
        set t [texts inp]
        list [sictest::spice_pins [dict get $t spice]] [dict get $t plan pins]
    } -result [list $pins $pins]

    test views-symbol-pins-1 {.sym pin boxes: the plan's pins, in order} -body {
        sictest::sym_pins [dict get [texts inp] sym]
    } -result $pins

    test views-symbol-pins-2 {pins_symbol and pins_spice read back what the writers wrote} -body {
        set t [texts pair_small]
        list [sic::views::pins_symbol [dict get $t sym]] [sic::views::pins_spice [dict get $t spice]]
    } -result [list $pins $pins]

    test views-symbol-pins-3 {symbol writer: any pin list, odd count, order kept} -body {
        set sym [sic::views::symbol cell_x {P1 P2 P3 Q4 R5}]
        list [sictest::sym_pins $sym] [sic::views::pins_symbol $sym]
    } -result {{P1 P2 P3 Q4 R5} {P1 P2 P3 Q4 R5}}

    test views-symbol-type-1 {.sym: subcircuit with @pinlist} -body {
        set sym [dict get [texts inp] sym]
        list [regexp {K \{type=subcircuit\n} $sym] [regexp {format="@name @pinlist @symname"} $sym]
    } -result {1 1}

    test views-symbol-spice-1 {.sym: spice_sym_def brings NAME.spice beside the symbol into a netlist} -body {
        set sym [dict get [texts inp] sym]
        regexp -line {^spice_sym_def="tcleval\(\[read_data_nonewline \[abs_sym_path inp\.spice\]\]\)"$} $sym
    } -result 1

    test views-plan-labels-1 {the plan labels each pin at each of its tracks: S on both sides; B on the lower tap's metal1 and each tap's metal2} -body {
        set p [dict get [texts inp] plan]
        lsort [lmap l [dict get $p labels] {lindex $l end}]
    } -result [lsort [concat $pins B B S]]

    test views-plan-labels-2 {every label but the body's first is on metal2} -body {
        set p [dict get [texts inp] plan]
        lsort [lmap l [dict get $p labels] {list [lindex $l end] [lindex $l 0]}]
    } -result {{B metal1} {B metal2} {B metal2} {DA metal2} {DB metal2} {GA metal2} {GB metal2} {S metal2} {S metal2}}

    # --- device lines (tclsh) ---

    test views-spice-model-1 {pfet cell: every device line sky130_fd_pr__pfet_g5v0d10v5} -body {
        lsort -unique [lmap d [sictest::spice_devices [dict get [texts inp] spice]] {dict get $d model}]
    } -result sky130_fd_pr__pfet_g5v0d10v5

    test views-spice-model-2 {nfet cell: every device line sky130_fd_pr__nfet_g5v0d10v5} -body {
        lsort -unique [lmap d [sictest::spice_devices [dict get [texts pair_small] spice]] {dict get $d model}]
    } -result sky130_fd_pr__nfet_g5v0d10v5

    test views-spice-wl-1 {W and L as given: -w 4 -l 1} -body {
        lsort -unique [lmap d [sictest::spice_devices [dict get [texts inp] spice]] {
            list [dict get $d W] [dict get $d L]
        }]
    } -result {{4 1}}

    test views-spice-wl-2 {W and L as given: -w 1 -l 0.5} -body {
        lsort -unique [lmap d [sictest::spice_devices [dict get [texts pair_small] spice]] {
            list [dict get $d W] [dict get $d L]
        }]
    } -result {{1 0.5}}

    test views-spice-m-1 {m: GA and GB lines nf each, all lines 2*nf + 2*dummies} -body {
        set out {}
        foreach name {inp pair_small} {
            set m [dict create GA 0 GB 0 all 0]
            foreach d [sictest::spice_devices [dict get [texts $name] spice]] {
                if {[dict get $d g] in {GA GB}} { dict incr m [dict get $d g] [dict get $d m] }
                dict incr m all [dict get $d m]
            }
            lappend out $name $m
        }
        set out
    } -result {inp {GA 8 GB 8 all 20} pair_small {GA 2 GB 2 all 6}}

    test views-spice-terminals-1 {device terminals d g s b are pins; body on B} -body {
        set bad {}
        foreach name {inp pair_small} {
            foreach d [sictest::spice_devices [dict get [texts $name] spice]] {
                foreach t {d g s b} {
                    if {[dict get $d $t] ni $pins} { lappend bad "$name [dict get $d name] $t" }
                }
                if {[dict get $d b] ne "B"} { lappend bad "$name [dict get $d name] body" }
            }
        }
        set bad
    } -result {}

    test views-spice-ends-1 {.ends closes the subcircuit by name} -body {
        lindex [split [string trimright [dict get [texts inp] spice] \n] \n] end
    } -result {.ends inp}

    # --- drawn cells (Magic) ---

    test views-mag-files-1 {Magic draws NAME.mag, NAME.spice, NAME.sym of each cell} -body {
        dict get [drawn] listing
    } -result {inp.mag inp.spice inp.sym pair_small.mag pair_small.spice pair_small.sym}

    test views-mag-ports-1 {inp: .mag ports, .spice pins, .sym pins, plan pins equal} -body {
        list [sictest::mag_pins [drawn_text inp mag]] [sictest::spice_pins [drawn_text inp spice]] \
            [sictest::sym_pins [drawn_text inp sym]] [dict get [texts inp] plan pins]
    } -result [lrepeat 4 $pins]

    test views-mag-ports-2 {pair_small: .mag ports, .spice pins, .sym pins, plan pins equal} -body {
        list [sictest::mag_pins [drawn_text pair_small mag]] [sictest::spice_pins [drawn_text pair_small spice]] \
            [sictest::sym_pins [drawn_text pair_small sym]] [dict get [texts pair_small] plan pins]
    } -result [lrepeat 4 $pins]

    test views-mag-ports-3 {port indices run 1..6 with no gap or repeat} -body {
        lsort -integer [dict keys [sictest::mag_ports [drawn_text inp mag]]]
    } -result {1 2 3 4 5 6}

    test views-mag-labels-1 {each port label sits on the plan's label box and layer} -body {
        set bad {}
        foreach name {inp pair_small} {
            set text [drawn_text $name mag]
            set u [sictest::mag_unit $text]
            set got [lsort [lmap p [sictest::mag_port_labels $text] {lrange $p 0 5}]]
            set want {}
            foreach l [dict get [texts $name] plan labels] {
                lassign $l layer x0 y0 x1 y1 net
                lappend want [list $net $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v / $u)}}]]
            }
            if {$got ne [lsort $want]} { lappend bad "$name: $got, not [lsort $want]" }
        }
        set bad
    } -result {}

    test views-mag-spice-1 {the drawn .spice equals the text the writer returns in tclsh} -body {
        set bad {}
        foreach name {inp pair_small} {
            set want [lrange [split [dict get [texts $name] spice] \n] 2 end]
            set got [lrange [split [drawn_text $name spice] \n] 2 end]
            if {$got ne $want} { lappend bad $name }
        }
        set bad
    } -result {}

    test views-mag-body-use-1 {nfet cell: body port B has use ground} -body {
        set ports [sictest::mag_ports [drawn_text pair_small mag]]
        list [lindex [dict get $ports 6] 0] [lindex [dict get $ports 6] end]
    } -result {B ground}

    test views-mag-body-use-2 {pfet cell: body port B (n-well) has use power} -body {
        set ports [sictest::mag_ports [drawn_text inp mag]]
        list [lindex [dict get $ports 6] 0] [lindex [dict get $ports 6] end]
    } -result {B power}

    test views-mag-signal-use-1 {ports DA DB GA GB S: use signal, in both cells} -body {
        set out {}
        foreach name {inp pair_small} {
            dict for {i p} [sictest::mag_ports [drawn_text $name mag]] {
                if {$i < 6} { lappend out [lindex $p end] }
            }
        }
        lsort -unique $out
    } -result signal

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::viewstest
