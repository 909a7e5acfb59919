# Tests of the sicmatch view writers (lib/views.tcl) and of the views of drawn cells:
# the same pins in the same order in the .spice .subckt line, the .sym pin boxes, the
# plan, and the .mag ports; the device lines (model, W, L, m); the symbols' kinds, pin
# sides, pin directions and pin order.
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
        return [dict create plan $p spice $sp \
            sym [sic::views::symbol $name [dict get $p pins] [sic::views::kind sic::pair $sp]]]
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

    # --- symbols: kind, pin sides, directions (tclsh) ---

    # One pin list and kind of each drawing; the mirrors with 1, 2 and 3 outputs.
    variable symcases {
        {DA DB GA GB S B} {pair nfet}
        {DA DB GA GB S B} {pair pfet}
        {D0 D1 G S B} {mirror nfet}
        {D0 D1 G S B} {mirror pfet}
        {D0 D1 D2 G S B} {mirror nfet}
        {D0 D1 D2 D3 G S B} {mirror pfet}
        {R1_A R1_B R2_A R2_B SUB} resarray
        {A_A A_B B_A B_B C_A C_B SUB DUM} resarray
        {C BOT} caparray
        {A B C BOT} caparray
        {E1 E24 B C} pnparray
        {DA DB GA GB S B SUB SH} {guardring {pair pfet}}
        {DA DB GA GB S B NWELL SH} {guardring {pair nfet}}
        {D0 D1 D2 G S B NWELL} {guardring {mirror nfet}}
        {D0 D1 G S B SUB} {guardring {mirror pfet}}
        {P1 P2 P3 Q4 R5} cell
        {B NWELL SH} {guardring cell}
    }

    # pinbox TEXT -> dict NAME {X Y DIR}: the centre and the dir of each pin box.
    proc pinbox {text} {
        set out [dict create]
        foreach {- x0 y0 x1 y1 attrs} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $text] {
            regexp {name=(\S+)} $attrs -> name
            set dir [expr {[regexp {dir=(\S+)} $attrs -> d] ? $d : ""}]
            dict set out $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $dir]
        }
        return $out
    }

    # sides PINS KIND -> dict NAME SIDE (left right top bottom) of the written symbol: where
    # the pin end lies against the box (the symbol's first four lines).
    proc sides {pins kind} {
        set sym [sic::views::symbol cell_x $pins $kind]
        set box [lrange [regexp -all -inline -line {^L 4 (\S+) (\S+) (\S+) (\S+) } $sym] 0 9]
        lassign [lrange $box 1 4] x0 y0 x1
        set y1 [lindex $box 7]
        set out [dict create]
        dict for {p v} [pinbox $sym] {
            lassign $v x y
            dict set out $p [expr {$x < $x0 ? "left" : $x > $x1 ? "right" : $y < $y0 ? "top" : $y > $y1 ? "bottom" : "inside"}]
        }
        return $out
    }

    # spicetext MODEL -> a pair's subcircuit text with one device line of MODEL.
    proc spicetext {model} {
        sic::views::subckt p1 {DA DB GA GB S B} "sic::pair -dev x" [list "XA0 DA GA S B $model W=1 L=1 m=2"]
    }

    test views-symbol-pins-3 {symbol writer: the pins in the order given, for every kind} -body {
        set bad {}
        foreach {pl kind} $symcases {
            set got [sictest::sym_pins [sic::views::symbol cell_x $pl $kind]]
            if {$got ne $pl} { lappend bad "$kind: $got" }
        }
        set bad
    } -result {}

    test views-kind-1 {kind of a pair and a mirror: the polarity of the device lines' model} -body {
        list [sic::views::kind sic::pair [spicetext sky130_fd_pr__pfet_g5v0d10v5]] \
            [sic::views::kind sic::pair [spicetext sky130_fd_pr__nfet_g5v0d10v5]] \
            [sic::views::kind sic::mirror [spicetext sky130_fd_pr__nfet_g5v0d10v5]] \
            [sic::views::kind sic::resarray {}] [sic::views::kind sic::caparray {}] [sic::views::kind sic::pnparray {}]
    } -result {{pair pfet} {pair nfet} {mirror nfet} resarray caparray pnparray}

    test views-kind-2 {kind of a wrapper: the kind of the cell whose subcircuit follows the wrapper's} -body {
        set inner [spicetext sky130_fd_pr__pfet_g5v0d10v5]
        set sp [sic::views::subckt ring1 {DA DB GA GB S B SUB} "sic::guardring -around p1" \
            [list "X1 DA DB GA GB S B p1"] $inner]
        sic::views::kind sic::guardring $sp
    } -result {guardring {pair pfet}}

    test views-kind-3 {a command with no symbol kind is an error} -body {
        sic::views::kind sic::parent {}
    } -returnCodes error -result {sic::views::kind: no symbol kind for command sic::parent}

    test views-kind-4 {a pair whose subcircuit has no pfet or nfet line is an error} -body {
        sic::views::kind sic::pair [spicetext sky130_fd_pr__res_high_po_0p35]
    } -returnCodes error -result {sic::views::kind: sic::pair: no pfet or nfet device line in the subcircuit}

    test views-kind-5 {a wrapper whose text holds no wrapped subcircuit is an error} -body {
        sic::views::kind sic::guardring [sic::views::subckt ring1 {A SUB} "sic::guardring -around x" {"X1 A x"}]
    } -returnCodes error -result {sic::views::kind: sic::guardring: no subcircuit of the wrapped cell after the wrapper's .ends}

    test views-kind-6 {a wrapper around a cell that sicmatch did not draw: kind {guardring cell}} -body {
        set inner "* x: a cell drawn by hand\n.subckt x B\n.ends x\n"
        sic::views::kind sic::guardring [sic::views::subckt ring1 {B NWELL SH} "sic::guardring -around x" {"X1 B x"} $inner]
    } -result {guardring cell}

    test views-sides-cell-1 {cell: the first half of the pins left, the others right; in a wrapper the ring pins at their side} -body {
        list [sides {P1 P2 P3 Q4 R5} cell] [sides {B NWELL SH} {guardring cell}]
    } -result {{P1 left P2 left P3 left Q4 right R5 right} {B left NWELL top SH top}}

    test views-sides-pair-1 {pair, nfet and pfet: gates left, drains right, S and B at the two ends (S bottom for nfet, top for pfet)} -body {
        list [sides {DA DB GA GB S B} {pair nfet}] [sides {DA DB GA GB S B} {pair pfet}]
    } -result {{DA right DB right GA left GB left S bottom B top} {DA right DB right GA left GB left S top B bottom}}

    test views-sides-pair-2 {pair: gates x < 0, drains x > 0; GA above GB and DA above DB in both polarities} -body {
        set out {}
        foreach pol {nfet pfet} {
            set b [pinbox [sic::views::symbol cell_x {DA DB GA GB S B} [list pair $pol]]]
            lappend out [expr {[lindex [dict get $b GA] 0] < 0 && [lindex [dict get $b GB] 0] < 0
                && [lindex [dict get $b DA] 0] > 0 && [lindex [dict get $b DB] 0] > 0}] \
                [expr {[lindex [dict get $b GA] 1] < [lindex [dict get $b GB] 1]}] \
                [expr {[lindex [dict get $b DA] 1] < [lindex [dict get $b DB] 1]}]
        }
        set out
    } -result {1 1 1 1 1 1}

    test views-sides-mirror-1 {mirror: G and D0 left, D1.. right, S and B at the two ends, for 1 to 3 outputs and both polarities} -body {
        set out {}
        foreach {pl pol} {{D0 D1 G S B} nfet {D0 D1 G S B} pfet {D0 D1 D2 G S B} nfet {D0 D1 D2 D3 G S B} pfet} {
            lappend out [sides $pl [list mirror $pol]]
        }
        set out
    } -result {{D0 left D1 right G left S bottom B top} {D0 left D1 right G left S top B bottom} {D0 left D1 right D2 right G left S bottom B top} {D0 left D1 right D2 right D3 right G left S top B bottom}}

    test views-sides-mirror-2 {mirror: D0 next to G on the left (20 units apart, no pin between); D1.. in order from the top} -body {
        set out {}
        foreach {pl pol} {{D0 D1 G S B} nfet {D0 D1 G S B} pfet {D0 D1 D2 D3 G S B} nfet {D0 D1 D2 D3 G S B} pfet} {
            set b [pinbox [sic::views::symbol cell_x $pl [list mirror $pol]]]
            set gy [lindex [dict get $b G] 1]
            set d0y [lindex [dict get $b D0] 1]
            set between [lmap p [dict keys $b] {
                lassign [dict get $b $p] x y
                expr {$p ni {G D0} && $x < 0 && $y > min($gy, $d0y) && $y < max($gy, $d0y) ? $p : [continue]}
            }]
            set right [lmap p [lrange $pl 1 end-3] {lindex [dict get $b $p] 1}]
            lappend out [expr {abs($gy - $d0y)}] $between [expr {$right eq [lsort -real -increasing $right]}]
        }
        set out
    } -result {20.0 {} 1 20.0 {} 1 20.0 {} 1 20.0 {} 1}

    test views-sides-mirror-3 {mirror: G above D0 for nfet (D0 toward S at the bottom), below it for pfet} -body {
        set out {}
        foreach pol {nfet pfet} {
            set b [pinbox [sic::views::symbol cell_x {D0 D1 G S B} [list mirror $pol]]]
            lappend out [expr {[lindex [dict get $b G] 1] < [lindex [dict get $b D0] 1] ? "G above" : "G below"}]
        }
        set out
    } -result {{G above} {G below}}

    test views-sides-array-1 {resarray: group ends left and right, SUB and the dummy net at the bottom} -body {
        list [sides {R1_A R1_B R2_A R2_B SUB} resarray] [sides {A_A A_B B_A B_B C_A C_B SUB DUM} resarray]
    } -result {{R1_A left R1_B right R2_A left R2_B right SUB bottom} {A_A left A_B right B_A left B_B right C_A left C_B right SUB bottom DUM bottom}}

    test views-sides-array-2 {caparray: groups left, BOT right; pnparray: B left, E1 EN top, C bottom} -body {
        list [sides {A B C BOT} caparray] [sides {E1 E24 B C} pnparray]
    } -result {{A left B left C left BOT right} {E1 top E24 top B left C bottom}}

    test views-sides-guardring-1 {guardring: the wrapped cell's sides; SUB (and SH) bottom, NWELL (and SH) top} -body {
        list [sides {DA DB GA GB S B SUB SH} {guardring {pair pfet}}] \
            [sides {D0 D1 D2 G S B NWELL} {guardring {mirror nfet}}]
    } -result {{DA right DB right GA left GB left S top B bottom SUB bottom SH bottom} {D0 left D1 right D2 right G left S bottom B top NWELL top}}

    test views-sides-guardring-2 {guardring: S and B still at the extreme y: the ring pins share B's side} -body {
        set b [pinbox [sic::views::symbol cell_x {DA DB GA GB S B NWELL SH} {guardring {pair nfet}}]]
        list [lindex [dict get $b B] 1] [lindex [dict get $b NWELL] 1] [lindex [dict get $b SH] 1] [lindex [dict get $b S] 1]
    } -result {-120.0 -120.0 -120.0 120.0}

    test views-symbol-dir-1 {every pin has a dir: gates (GA GB G) in, every other pin inout} -body {
        set bad {}
        foreach {pl kind} $symcases {
            dict for {p v} [pinbox [sic::views::symbol cell_x $pl $kind]] {
                set want [expr {$p in {GA GB G} ? "in" : "inout"}]
                if {[lindex $v 2] ne $want} { lappend bad "$kind $p: [lindex $v 2]" }
            }
        }
        set bad
    } -result {}

    test views-symbol-grid-1 {every pin end on the 20-unit grid} -body {
        set bad {}
        foreach {pl kind} $symcases {
            dict for {p v} [pinbox [sic::views::symbol cell_x $pl $kind]] {
                lassign $v x y
                if {fmod($x, 20) != 0 || fmod($y, 20) != 0} { lappend bad "$kind $p: $x $y" }
            }
        }
        set bad
    } -result {}

    test views-symbol-grows-1 {the symbol grows with the pin count: a mirror with 3 outputs is wider and taller than one with 1; 3 resistor groups taller than 1} -body {
        proc span {pins kind k} {
            set v [lmap q [dict values [pinbox [sic::views::symbol cell_x $pins $kind]]] {lindex $q $k}]
            expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}
        }
        list [span {D0 D1 G S B} {mirror nfet} 0] [span {D0 D1 D2 D3 G S B} {mirror nfet} 0] \
            [span {D0 D1 G S B} {mirror nfet} 1] [span {D0 D1 D2 D3 G S B} {mirror nfet} 1] \
            [span {A_A A_B SUB} resarray 1] [span {A_A A_B B_A B_B C_A C_B SUB} resarray 1]
    } -result {220.0 340.0 200.0 240.0 60.0 140.0}

    test views-symbol-drawing-1 {each kind draws its devices: MOS gate plates, zigzags, curved plates, pnp emitter arrows} -body {
        set out {}
        foreach {pl kind} {{DA DB GA GB S B} {pair nfet} {D0 D1 D2 G S B} {mirror pfet}} {
            set sym [sic::views::symbol cell_x $pl $kind]
            lappend out [regexp -all -line {^P 4 5 } $sym] [regexp -all -line {^A 4 \S+ \S+ 5 } $sym]
        }
        lappend out [regexp -all -line {^P 4 10 } [sic::views::symbol cell_x {A_A A_B B_A B_B SUB} resarray]]
        lappend out [regexp -all -line {^A 4 \S+ \S+ 20 } [sic::views::symbol cell_x {A B BOT} caparray]]
        lappend out [regexp -all -line {^P 4 4 .*fill=true} [sic::views::symbol cell_x {E1 E8 B C} pnparray]]
        set out
    } -result {2 0 3 3 2 2 2}

    test views-symbol-bad-1 {pins that do not fit the kind are an error naming them} -body {
        sic::views::symbol cell_x {DA DB GA S B} {pair nfet}
    } -returnCodes error -result {sic::views::lay_pair: pins must be DA DB GA GB S B (given: DA DB GA S B)}

    test views-symbol-bad-2 {a mirror with no output, or drains out of order, is an error} -body {
        list [catch {sic::views::symbol cell_x {D0 G S B} {mirror nfet}} m1] $m1 \
            [catch {sic::views::symbol cell_x {D1 D0 G S B} {mirror nfet}} m2] $m2
    } -result {1 {sic::views::lay_mirror: pins must be D0 D1 ... G S B (given: D0 G S B)} 1 {sic::views::lay_mirror: pins must be D0 D1 ... G S B (given: D1 D0 G S B)}}

    test views-symbol-bad-3 {a pin named twice is an error} -body {
        sic::views::symbol cell_x {A A BOT} caparray
    } -returnCodes error -result {sic::views::symbol: cell_x: a pin is named twice in {A A BOT}}

    test views-symbol-bad-4 {an unknown kind, or a MOS kind without its polarity, is an error} -body {
        list [catch {sic::views::symbol cell_x {A B} inductor} m1] $m1 \
            [catch {sic::views::symbol cell_x {DA DB GA GB S B} pair} m2] $m2
    } -result {1 {sic::views::layout: no symbol kind inductor} 1 {sic::views::layout: pair needs nfet or pfet (given: pair)}}

    test views-symbol-bad-5 {resarray, caparray, pnparray and guardring pins out of their form are errors} -body {
        set out {}
        foreach {pl kind} {{R1_A R2_B SUB} resarray {R1_A R1_B} resarray {A B} caparray
                {E1 B C E8} pnparray {DA DB GA GB S B SH} {guardring {pair pfet}}} {
            lappend out [catch {sic::views::symbol cell_x $pl $kind}]
        }
        set out
    } -result {1 1 1 1 1}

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
