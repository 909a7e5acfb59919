# sicmatch view writers: the xschem symbol and the SPICE subcircuit of a planned
# cell, with the pins in the order of the .mag ports.

namespace eval sic::views {}

# sic::views::call CMD OPTS KEYS -> the call line that repeats the options KEYS.
proc sic::views::call {cmd o keys} {
    return "$cmd [join [lmap k $keys {list -$k [dict get $o $k]}] { }]"
}

# sic::views::subckt NAME PINS CALL LINES ?TAIL? -> text of NAME.spice: a header that
# names the call, the .subckt with PINS, the device LINES, .ends, then TAIL.
proc sic::views::subckt {name pins call lines {tail ""}} {
    set out "* $name: written by sicmatch $sic::version from the call\n* $call\n"
    append out ".subckt $name [join $pins { }]\n"
    foreach l $lines { append out "$l\n" }
    append out ".ends $name\n"
    if {$tail ne ""} { append out "\n$tail" }
    return $out
}

# sic::emit CMD NAME PLAN SPICE USES ?CHILDREN?: writes the planned cell's views into
# [sic::outdir]. In Magic: draws NAME.mag, then writes NAME.spice and NAME.sym. In
# tclsh: writes NAME.spice and NAME.sym and no .mag (schematic work before layout).
# An older NAME.mag in the folder, which tclsh cannot redraw, is kept only when the
# NAME.spice and NAME.sym beside it hold the texts this call writes (the same call,
# drawn before); then no file is written. Else the call is an error naming the .mag,
# and no file is written: the three views never disagree in silence.
# USES and CHILDREN as for sic::draw::cell. Returns NAME.
proc sic::emit {cmd name plan spice uses {children {}}} {
    set dir [sic::outdir]
    set mag [file join $dir $name.mag]
    set sp [file join $dir $name.spice]
    set sy [file join $dir $name.sym]
    # the symbol's kind and text before any file is written
    set sym [sic::views::symbol $name [dict get $plan pins] [sic::views::kind $cmd $spice]]
    if {![sic::draw::inmagic]} {
        if {[file exists $mag]} {
            # true when the file PATH holds TEXT exactly
            set holds {{path text} {
                if {![file isfile $path]} { return 0 }
                set f [open $path r]
                set have [read $f]
                close $f
                return [expr {$have eq $text}]
            }}
            if {[apply $holds $sp $spice] && [apply $holds $sy $sym]} {
                return $name
            }
            error "$cmd: $mag is in the folder, drawn by another call; tclsh writes no .mag, so the new $name.spice and $name.sym would disagree with it: delete $mag, or make the call in Magic"
        }
        file mkdir $dir
        sic::views::write $sp $spice
        sic::views::write $sy $sym
        return $name
    }
    file mkdir $dir
    sic::draw::cell $name $plan [dict get $plan pins] $mag $uses $children
    sic::views::write $sp $spice
    sic::views::write $sy $sym
    return $name
}

# sic::views::spice NAME PINS DEVICES MODEL W L CALL -> text of NAME.spice.
# DEVICES is the planner's dict {drain gate source body} -> {letter m}; one device
# line per distinct terminal set, `m` the number of fingers so connected, and `mult` the
# same count: the kit's mismatch terms divide by sqrt(l w mult), so N fingers in
# parallel carry the mismatch of N fingers, not of one (as the kit's own symbols write it).
proc sic::views::spice {name pins devices model w l call} {
    set lines {}
    set i 0
    foreach key [lsort [dict keys $devices]] {
        set d [dict get $devices $key]
        set tag [expr {[dict get $d letter] eq "D" ? "DUM" : [dict get $d letter]}]
        lappend lines "X${tag}$i [join $key { }] $model W=$w L=$l mult=[dict get $d m] m=[dict get $d m]"
        incr i
    }
    return [subckt $name $pins $call $lines]
}

# --- symbols -----------------------------------------------------------------------
#
# A symbol draws what the cell is, in the manner of the kit's xschem symbols
# (sky130_fd_pr nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po_*, cap_mim_m3_1, pnp_05v5),
# and puts each pin on the side a designer looks for it:
#
# | kind        | left      | right       | top             | bottom                 |
# | pair nfet   | GA GB     | DA DB       | B               | S                      |
# | pair pfet   | GA GB     | DA DB       | S               | B                      |
# | mirror nfet | G D0      | D1 ..       | B               | S                      |
# | mirror pfet | D0 G      | D1 ..       | S               | B                      |
# | resarray    | each G_A  | each G_B    |                 | SUB, the dummy net     |
# | caparray    | each group| BOT         |                 |                        |
# | pnparray    | B         |             | E1 EN           | C                      |
# | guardring   | the wrapped cell's sides; NWELL (and SH) at the top, SUB (and SH) at the bottom |
# | cell        | the first half of the pins | the others |  |                        |
# (cell: a cell that sicmatch did not draw, wrapped by sic::guardring; a box, no drawing)
#
# Pins are written in the .subckt order (xschem's @pinlist follows the file order).
# Pin ends lie on a 20-unit grid. Gates are dir=in, every other pin dir=inout (the
# kit's own MOS symbols: G in, D and S inout). A symbol grows with its pin count.
# Drawing frame: xschem's, y down. The MOS layouts are written for nfet (drain up,
# source down) and turned upside down for pfet (source up), as the kit's pfet is.

# sic::views::kind CMD SPICE -> the symbol kind of the cell that command CMD drew, read
# from its subcircuit text SPICE: {pair nfet|pfet}, {mirror nfet|pfet} (the polarity of
# the device lines' model), resarray, caparray, pnparray, or {guardring INNER} (INNER the
# kind of the wrapped cell, whose subcircuit follows the wrapper's .ends and names its
# call on its second line; cell when the wrapped cell was not drawn by sicmatch). An
# unknown command, a MOS text with no pfet or nfet line, or a wrapper text with no
# wrapped subcircuit is an error.
proc sic::views::kind {cmd spice} {
    switch -exact -- $cmd {
        sic::pair - sic::mirror {
            if {![regexp -line {^X\S*\s.*\ssky130_fd_pr__([pn])fet_\S+} $spice -> p]} {
                error "sic::views::kind: $cmd: no pfet or nfet device line in the subcircuit"
            }
            return [list [namespace tail $cmd] ${p}fet]
        }
        sic::resarray - sic::caparray - sic::pnparray {
            return [namespace tail $cmd]
        }
        sic::guardring {
            set e [string first "\n.ends " $spice]
            set inner ""
            if {$e >= 0} {
                set n [string first \n $spice [expr {$e + 1}]]
                if {$n >= 0} { set inner [string range $spice $n end] }
            }
            if {![regexp -line -nocase {^\.subckt\s} $inner]} {
                error "sic::views::kind: sic::guardring: no subcircuit of the wrapped cell after the wrapper's .ends"
            }
            if {![regexp -line {^\* (sic::[a-z]+) } $inner -> icmd]} {
                return {guardring cell}
            }
            return [list guardring [kind $icmd $inner]]
        }
        default {
            error "sic::views::kind: no symbol kind for command $cmd"
        }
    }
}

# sic::views::symbol NAME PINS KIND -> text of NAME.sym (xschem 3, type subcircuit).
# KIND as sic::views::kind returns. PINS in the .subckt order; each pin must have its
# place in the kind's drawing and each place its pin, else an error and no text.
# spice_sym_def makes xschem write the cell's own subcircuit, read from NAME.spice
# beside the symbol (found on XSCHEM_LIBRARY_PATH as the symbol is), into the netlist
# of any schematic that places the symbol: the netlist holds every drawn device.
proc sic::views::symbol {name pins kind} {
    if {[llength [lsort -unique $pins]] != [llength $pins]} {
        error "sic::views::symbol: $name: a pin is named twice in {$pins}"
    }
    set lay [layout $pins $kind]
    set placed [dict keys [dict get $lay pins]]
    if {[lsort $placed] ne [lsort $pins]} {
        error "sic::views::symbol: $name: pins {$pins} do not fit a [lindex $kind 0] symbol (it places {$placed})"
    }
    lassign [dict get $lay box] x0 y0 x1 y1
    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    append out "spice_sym_def=\"tcleval(\[read_data_nonewline \[abs_sym_path $name.spice\]\])\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        append out [art_text [list L $a $b $c $d]]
    }
    foreach prim [dict get $lay art] { append out [art_text $prim] }
    set topx {}; set botx {}
    foreach p $pins {
        lassign [dict get $lay pins $p] side pos dir
        switch -- $side {
            left   { set px [expr {$x0 - 20}]; set py $pos; set ex $x0; set ey $py
                     set t [list T $p [expr {$x0 + 4}] [expr {$py - 12}] 0 0 0.15 {layer=7}] }
            right  { set px [expr {$x1 + 20}]; set py $pos; set ex $x1; set ey $py
                     set t [list T $p [expr {$x1 - 4}] [expr {$py - 12}] 0 1 0.15 {layer=7}] }
            top    { set px $pos; set py [expr {$y0 - 20}]; set ex $px; set ey $y0; lappend topx $px
                     set t [list T $p [expr {$px + 4}] [expr {$y0 + 2}] 0 0 0.15 {layer=7}] }
            bottom { set px $pos; set py [expr {$y1 + 20}]; set ex $px; set ey $y1; lappend botx $px
                     set t [list T $p [expr {$px + 4}] [expr {$y1 - 12}] 0 0 0.15 {layer=7}] }
        }
        append out "B 5 [num [expr {$px - 2.5}]] [num [expr {$py - 2.5}]] [num [expr {$px + 2.5}]] [num [expr {$py + 2.5}]] {name=$p dir=$dir}\n"
        append out [art_text [list L $px $py $ex $ey]]
        append out [art_text $t]
    }
    set sx [expr {[llength $botx] ? [tcl::mathfunc::max {*}$botx] + 8 : $x0}]
    append out "T {@symname} [num $sx] [num [expr {$y1 + 6}]] 0 0 0.2 0.2 {}\n"
    append out "T {@name} [num $x0] [num [expr {$y0 - 24}]] 0 0 0.2 0.2 {}\n"
    return $out
}

# sic::views::layout PINS KIND -> dict box {X0 Y0 X1 Y1}, pins {NAME {SIDE POS DIR WIRED}},
# art {PRIMITIVE ...}: the box, each pin's side (left right top bottom), its place along
# that side, its direction and whether a drawn wire reaches it, and the drawing
# (primitives of sic::views::art_text).
proc sic::views::layout {pins kind} {
    lassign $kind k arg
    switch -exact -- $k {
        pair - mirror {
            if {$arg ni {nfet pfet}} { error "sic::views::layout: $k needs nfet or pfet (given: $kind)" }
            set lay [lay_$k $pins $arg]
            return [expr {$arg eq "pfet" ? [flipy $lay] : $lay}]
        }
        resarray - caparray - pnparray - cell { return [lay_$k $pins] }
        guardring { return [lay_guardring $pins $arg] }
        default { error "sic::views::layout: no symbol kind $kind" }
    }
}

# sic::views::lay_pair PINS POL: two transistors side by side (nfet frame). The first
# has its gate straight from the left; the second's gate wire passes under the first and
# crosses its source lead (no dot: no connection). The common source goes down to S;
# each body is marked B at the device, the pin B is at the other end. The first is A for
# nfet and B for pfet, so that GA lies above GB and DA above DB once a pfet is turned
# upside down.
proc sic::views::lay_pair {pins pol} {
    if {$pins ne {DA DB GA GB S B}} { error "sic::views::lay_pair: pins must be DA DB GA GB S B (given: $pins)" }
    lassign [expr {$pol eq "nfet" ? {A B} : {B A}}] f s
    return [dict create box {-80 -80 80 80} pins [dict create \
            G$f {left -20 in 1} G$s {left 20 in 1} D$f {right -60 inout 1} D$s {right -40 inout 1} \
            S {bottom 0 inout 1} B {top 0 inout 0}] \
        art {
            {M -30 -20 1} {M 40 20 1}
            {L -80 -20 -50 -20} {L -80 20 20 20}
            {L -10 -50 -10 -60} {L -10 -60 80 -60}
            {L 60 -10 60 -40} {L 60 -40 80 -40}
            {L -10 10 -10 60} {L 60 50 60 60} {L -10 60 60 60} {L 0 60 0 80} {dot 0 60}
        }]
}

# sic::views::lay_mirror PINS: the reference on the left, drawn facing right, its drain
# to D0 on the left, its gate on the gate bus; the outputs in a row to its right, each
# drain to its pin on the right; G joins the bus from the left, just above D0, so that
# the designer's diode connection is short. Drains of outputs other than the last rise
# over the G wire (a crossing, no dot). Sources on one bus down to S. For pfet the
# outputs stand in the reverse order (Dn first), so that D1 is the top right pin once
# the drawing is turned upside down.
proc sic::views::lay_mirror {pins pol} {
    set n [expr {[llength $pins] - 4}]
    set want [concat [lmap i [lseq_ 0 $n] {set _ D$i}] G S B]
    if {$n < 1 || $pins ne $want} { error "sic::views::lay_mirror: pins must be D0 D1 ... G S B (given: $pins)" }
    set w [expr {180 + 60 * ($n - 1)}]
    set x0 [expr {-20 * ($w / 40)}]
    set x1 [expr {$x0 + $w}]
    set ox0 [expr {$x0 + 40}]
    set xm [expr {$ox0 + 40}]
    set ylast [expr {$n == 1 ? -40 : -80 - 20 * ($n - 2)}]
    set y0 [expr {$ylast - 20}]
    if {$n == 1} { set y0 -80 }
    set art [list [list M $ox0 0 -1] \
        [list L [expr {$ox0 - 20}] -30 [expr {$ox0 - 20}] -40] [list L [expr {$ox0 - 20}] -40 $x0 -40] \
        [list L [expr {$ox0 + 20}] 0 [expr {$ox0 + 60}] 0] [list L $xm -60 $xm 0] [list dot $xm 0]]
    set pd [dict create G {left -60 in 1} D0 {left -40 inout 1}]
    set sx [list [expr {$ox0 - 20}]]
    for {set i 1} {$i <= $n} {incr i} {
        set ox [expr {$ox0 + 80 + 60 * ($i - 1)}]
        lappend art [list M $ox 0 1]
        if {$i > 1} {
            lappend art [list L [expr {$ox - 20}] -60 [expr {$ox - 20}] 0]
            if {$i < $n} { lappend art [list dot [expr {$ox - 20}] -60] }
        }
        set yd [expr {$i == $n ? -40 : -80 - 20 * ($n - 1 - $i)}]
        lappend art [list L [expr {$ox + 20}] -30 [expr {$ox + 20}] $yd] [list L [expr {$ox + 20}] $yd $x1 $yd]
        dict set pd D[expr {$pol eq "nfet" ? $i : $n + 1 - $i}] [list right $yd inout 1]
        lappend sx [expr {$ox + 20}]
    }
    set gend [expr {$n == 1 ? $xm : $ox - 20}]
    lappend art [list L $x0 -60 $gend -60]
    if {$n > 1} { lappend art [list dot $xm -60] }
    foreach x $sx { lappend art [list L $x 30 $x 60] }
    # S leaves the bus at the inner source lead nearest the middle (one junction), or at
    # the middle when there is none
    set xs ""
    foreach x [lrange $sx 1 end-1] {
        lappend art [list dot $x 60]
        if {$xs eq "" || abs($x) < abs($xs)} { set xs $x }
    }
    if {$xs eq ""} { set xs 0 }
    lappend art [list L [lindex $sx 0] 60 [lindex $sx end] 60] [list L $xs 60 $xs 80]
    if {$n == 1} { lappend art [list dot 0 60] }
    dict set pd S [list bottom $xs inout 1]
    dict set pd B {top 0 inout 0}
    return [dict create box [list $x0 $y0 $x1 80] pins $pd art $art]
}

# sic::views::lay_resarray PINS: one zigzag resistor a group (G_A left, G_B right, the
# group's name above it), inside a dashed ring, the substrate tap, pin SUB at the bottom;
# a dummy net other than SUB is a resistor with both ends on it, its pin at the bottom.
proc sic::views::lay_resarray {pins} {
    set groups {}
    set i 0
    while {$i + 1 < [llength $pins] && [regexp {^(.+)_A$} [lindex $pins $i] -> g] \
            && [lindex $pins [expr {$i + 1}]] eq "${g}_B"} {
        lappend groups $g
        incr i 2
    }
    set rest [lrange $pins $i end]
    if {![llength $groups] || [lindex $rest 0] ne "SUB" || [llength $rest] > 2} {
        error "sic::views::lay_resarray: pins must be G_A G_B of each group, SUB, then at most the dummy net (given: $pins)"
    }
    set ng [llength $groups]
    set pd [dict create]
    set art {}
    set y [expr {-20 * ($ng - 1)}]
    set ytop [expr {$y - 30}]
    foreach g $groups {
        lappend art [list L -60 $y -20 $y] [list Z -20 $y] [list L 20 $y 60 $y] \
            [list T $g 0 [expr {$y - 14}] 0 0 0.15 {hcenter=true vcenter=true}]
        dict set pd ${g}_A [list left $y inout 1]
        dict set pd ${g}_B [list right $y inout 1]
        set ylast $y
        incr y 40
    }
    if {[llength $rest] == 2} {
        set yd [expr {$ylast + 40}]
        lappend art [list Z -20 $yd] [list T D 0 [expr {$yd - 14}] 0 0 0.15 {hcenter=true vcenter=true}] \
            [list L -20 $yd -30 $yd] [list L -30 $yd -30 [expr {$yd + 15}]] \
            [list L 20 $yd 30 $yd] [list L 30 $yd 30 [expr {$yd + 15}]] \
            [list L -30 [expr {$yd + 15}] 30 [expr {$yd + 15}]] [list dot 20 [expr {$yd + 15}]]
        set yb [expr {$yd + 20}]
        set y1 [expr {$yb + 20}]
        lappend art [list L 20 [expr {$yd + 15}] 20 $y1]
        dict set pd [lindex $rest 1] [list bottom 20 inout 1]
        set subx -20
    } else {
        set yb [expr {$ylast + 20}]
        set y1 [expr {$yb + 20}]
        set subx 0
    }
    lappend art [list R -50 $ytop 50 $yb] [list L $subx $yb $subx $y1]
    dict set pd SUB [list bottom $subx inout 1]
    return [dict create box [list -60 [expr {$ytop - 10}] 60 $y1] pins $pd art $art]
}

# sic::views::lay_caparray PINS: one capacitor a group (top plate straight, bottom plate
# curved, as the kit's cap_mim_m3_1), its pin (the group's name) on the left; the
# bottom plates on one bus to BOT on the right.
proc sic::views::lay_caparray {pins} {
    set groups [lrange $pins 0 end-1]
    if {[lindex $pins end] ne "BOT" || ![llength $groups]} {
        error "sic::views::lay_caparray: pins must be the groups, then BOT (given: $pins)"
    }
    set pd [dict create]
    set art {}
    set y [expr {-20 * ([llength $groups] - 1)}]
    set yfirst $y
    foreach g $groups {
        lappend art [list L -60 $y -5 $y] [list L -5 [expr {$y - 12.5}] -5 [expr {$y + 12.5}]] \
            [list A 25 $y 20 145 70] [list L 5 $y 40 $y]
        if {$y != $yfirst} { lappend art [list dot 40 $y] }
        dict set pd $g [list left $y inout 1]
        incr y 40
    }
    lappend art [list L 40 $yfirst 40 $y] [list L 40 $y 60 $y]
    dict set pd BOT [list right $y inout 1]
    return [dict create box [list -60 [expr {$yfirst - 30}] 60 [expr {$y + 20}]] pins $pd art $art]
}

# sic::views::lay_pnparray PINS: two pnp transistors as the kit's pnp_05v5, the one
# unit (E1) on the left and the N units (EN) on the right, their counts beside them;
# emitters up to the top, collectors on one bus down to C, bases to B on the left (the
# right one's base wire crosses the left one's collector lead, no dot).
proc sic::views::lay_pnparray {pins} {
    if {[llength $pins] != 4 || [lindex $pins 0] ne "E1" || ![regexp {^E([0-9]+)$} [lindex $pins 1] -> nu]
            || [lrange $pins 2 3] ne {B C}} {
        error "sic::views::lay_pnparray: pins must be E1 EN B C (given: $pins)"
    }
    set en [lindex $pins 1]
    return [dict create box {-100 -60 80 80} pins [dict create \
            E1 {top -40 inout 1} $en {top 40 inout 1} B {left 0 inout 1} C {bottom 0 inout 1}] \
        art [list {Q -60 0} {Q 20 0} \
            {T 1 -30 0 0 0 0.15 {vcenter=true}} [list T $nu 50 0 0 0 0.15 {vcenter=true}] \
            {L -100 0 -80 0} {L -90 0 -90 40} {L -90 40 -20 40} {L -20 40 -20 0} {L -20 0 0 0} {dot -90 0} \
            {L -40 -30 -40 -60} {L 40 -30 40 -60} \
            {L -40 30 -40 60} {L 40 30 40 60} {L -40 60 40 60} {L 0 60 0 80} {dot 0 60}]]
}

# sic::views::lay_cell PINS: a box, the first half of the pins (rounded up) down the left
# side and the others down the right, 20 units apart, all dir=inout.
proc sic::views::lay_cell {pins} {
    if {![llength $pins]} { error "sic::views::lay_cell: a cell needs a pin" }
    set rows [expr {([llength $pins] + 1) / 2}]
    set ytop [expr {-20 * (($rows - 1) / 2)}]
    set pd [dict create]
    set i 0
    foreach p $pins {
        set side [expr {$i < $rows ? "left" : "right"}]
        dict set pd $p [list $side [expr {$ytop + 20 * ($i % $rows)}] inout 0]
        incr i
    }
    return [dict create box [list -80 [expr {$ytop - 20}] 80 [expr {$ytop + 20 * $rows}]] pins $pd art {}]
}

# sic::views::lay_guardring PINS INNER: the wrapped cell's drawing inside a dashed ring
# (5 units outside the wrapped cell's box), the box 20 units larger on each side; the ring's pin (SUB at the bottom, NWELL at the
# top) 40 units left of the middle of its side, the shield SH 40 units right of it.
proc sic::views::lay_guardring {pins inner} {
    set ring [lrange $pins end end]
    if {[lindex $pins end] eq "SH"} { set ring [lrange $pins end-1 end] }
    set rp [lindex $ring 0]
    if {$rp ni {SUB NWELL}} {
        error "sic::views::lay_guardring: pins must be the wrapped cell's, then SUB or NWELL, then SH if shielded (given: $pins)"
    }
    set lay [layout [lrange $pins 0 end-[llength $ring]] $inner]
    lassign [dict get $lay box] x0 y0 x1 y1
    set art [dict get $lay art]
    set pd [dict create]
    dict for {p v} [dict get $lay pins] {
        lassign $v side pos dir wired
        if {$wired} {
            switch -- $side {
                left   { lappend art [list L [expr {$x0 - 20}] $pos $x0 $pos] }
                right  { lappend art [list L $x1 $pos [expr {$x1 + 20}] $pos] }
                top    { lappend art [list L $pos [expr {$y0 - 20}] $pos $y0] }
                bottom { lappend art [list L $pos $y1 $pos [expr {$y1 + 20}]] }
            }
        }
        dict set pd $p $v
    }
    lappend art [list R [expr {$x0 - 5}] [expr {$y0 - 5}] [expr {$x1 + 5}] [expr {$y1 + 5}]]
    set side [expr {$rp eq "SUB" ? "bottom" : "top"}]
    set taken [lmap v [dict values $pd] {expr {[lindex $v 0] eq $side ? [lindex $v 1] : [continue]}}]
    foreach x {-40 40} { if {$x in $taken} { error "sic::views::lay_guardring: no place for $rp on the $side side" } }
    set ye [expr {$side eq "bottom" ? $y1 + 5 : $y0 - 5}]
    set yb [expr {$side eq "bottom" ? $y1 + 20 : $y0 - 20}]
    lappend art [list L -40 $ye -40 $yb]
    dict set pd $rp [list $side -40 inout 1]
    if {[llength $ring] == 2} { dict set pd SH [list $side 40 inout 0] }
    return [dict create box [list [expr {$x0 - 20}] [expr {$y0 - 20}] [expr {$x1 + 20}] [expr {$y1 + 20}]] \
        pins $pd art $art]
}

# sic::views::flipy LAY: LAY upside down (y to -y): top and bottom pins trade sides.
proc sic::views::flipy {lay} {
    lassign [dict get $lay box] x0 y0 x1 y1
    set pd [dict create]
    dict for {p v} [dict get $lay pins] {
        lassign $v side pos dir wired
        switch -- $side {
            left - right { set v [list $side [expr {-$pos}] $dir $wired] }
            top          { set v [list bottom $pos $dir $wired] }
            bottom       { set v [list top $pos $dir $wired] }
        }
        dict set pd $p $v
    }
    set art [lmap a [dict get $lay art] {
        switch -- [lindex $a 0] {
            L { lassign $a - xa ya xb yb; list L $xa [expr {-$ya}] $xb [expr {-$yb}] }
            R { lassign $a - xa ya xb yb; list R $xa [expr {-$yb}] $xb [expr {-$ya}] }
            A { lassign $a - x y r s w; list A $x [expr {-$y}] $r [expr {-($s + $w)}] $w }
            T { lassign $a - t x y rot flip size attr; list T $t $x [expr {-$y}] $rot $flip $size $attr }
            M { lassign $a - x y fx; list Mp $x [expr {-$y}] $fx }
            Mp { lassign $a - x y fx; list M $x [expr {-$y}] $fx }
            default { lassign $a k x y; list $k $x [expr {-$y}] }
        }
    }]
    return [dict create box [list $x0 [expr {-$y1}] $x1 [expr {-$y0}]] pins $pd art $art]
}

# The kit's MOS symbols, origin at the gate plate's centre, gate lead to the left:
# nfet drain up and source down, the arrow out of the source; pfet source up, the arrow
# into the channel at the source, a bubble on the gate. The body: a lead right of the
# channel, marked B (it joins pin B by name).
variable sic::views::mos_n {
    {L 20 -30 20 -17.5} {L 20 17.5 20 30} {L 7.5 -17.5 20 -17.5} {L 7.5 17.5 15 17.5}
    {L 7.5 -22.5 7.5 22.5} {L -20 0 -2.5 0} {F 15 15 20 17.5 15 20 15 15}
    {P -2.5 15 -2.5 -15 2.5 -15 2.5 15 -2.5 15} {L 7.5 0 20 0}
}
variable sic::views::mos_p {
    {L 20 -30 20 -17.5} {L 20 17.5 20 30} {L 7.5 17.5 20 17.5} {L 12.5 -17.5 20 -17.5}
    {L -20 0 -12.5 0} {L 7.5 -22.5 7.5 22.5} {A -7.5 0 5 180 360} {F 12.5 -20 7.5 -17.5 12.5 -15 12.5 -20}
    {P -2.5 15 -2.5 -15 2.5 -15 2.5 15 -2.5 15} {L 7.5 0 20 0}
}
# The kit's pnp: base lead from the left, emitter up and collector down on the right,
# the arrow on the emitter pointing in.
variable sic::views::pnp {
    {L -20 0 0 0} {L 0 -17.5 0 17.5} {L 0 -7.5 20 -27.5} {L 20 -27.5 20 -30}
    {L 0 7.5 20 27.5} {L 20 27.5 20 30} {F 3 -10.5 11.5 -14 6.5 -19 3 -10.5}
}

# sic::views::art_text PRIM -> the xschem line(s) of one drawing primitive:
#   L X0 Y0 X1 Y1   line                 R X0 Y0 X1 Y1   dashed rectangle
#   A X Y R S W     arc, start S, sweep W (degrees)
#   P X Y ...       polyline             F X Y ...       filled polygon
#   T TEXT X Y ROT FLIP SIZE ATTRS       text
#   dot X Y         junction dot         Z X Y           zigzag resistor from X to X+40
#   M X Y FX        nfet, Mp X Y FX pfet (FX -1: facing right)   Q X Y   pnp
proc sic::views::art_text {a} {
    variable mos_n
    variable mos_p
    variable pnp
    switch -- [lindex $a 0] {
        L { lassign $a - xa ya xb yb; return "L 4 [num $xa] [num $ya] [num $xb] [num $yb] {}\n" }
        R {
            lassign $a - xa ya xb yb
            set out ""
            foreach {p q r s} [list $xa $ya $xb $ya  $xa $yb $xb $yb  $xa $ya $xa $yb  $xb $ya $xb $yb] {
                append out "L 4 [num $p] [num $q] [num $r] [num $s] {dash=3}\n"
            }
            return $out
        }
        A { lassign $a - x y r s w; return "A 4 [num $x] [num $y] [num $r] [num $s] [num $w] {}\n" }
        P - F {
            set c [lrange $a 1 end]
            return "P 4 [expr {[llength $c] / 2}] [join [lmap v $c {num $v}] { }] {[expr {[lindex $a 0] eq "F" ? "fill=true" : ""}]}\n"
        }
        T {
            lassign $a - t x y rot flip size attr
            return "T {$t} [num $x] [num $y] $rot $flip $size $size {$attr}\n"
        }
        dot { lassign $a - x y; return "A 4 [num $x] [num $y] 2.5 0 360 {fill=true}\n" }
        Z {
            lassign $a - x y
            set c [list $x $y]
            set sgn -1
            for {set i 0} {$i < 8} {incr i} {
                lappend c [expr {$x + 2.5 + 5 * $i}] [expr {$y + 6 * $sgn}]
                set sgn [expr {-$sgn}]
            }
            lappend c [expr {$x + 40}] $y
            return [art_text [list P {*}$c]]
        }
        M - Mp - Q {
            lassign $a k ox oy fx
            if {$k eq "Q"} { set fx 1; set tpl $pnp } else { set tpl [expr {$k eq "M" ? $mos_n : $mos_p}] }
            set out ""
            foreach t $tpl {
                set c [lrange $t 1 end]
                switch -- [lindex $t 0] {
                    A {
                        lassign $c x y r s w
                        if {$fx < 0} { set s [expr {180 - ($s + $w)}] }
                        append out [art_text [list A [expr {$ox + $fx * $x}] [expr {$oy + $y}] $r $s $w]]
                    }
                    default {
                        set m {}
                        foreach {x y} $c { lappend m [expr {$ox + $fx * $x}] [expr {$oy + $y}] }
                        append out [art_text [list [lindex $t 0] {*}$m]]
                    }
                }
            }
            if {$k ne "Q"} {
                append out [art_text [list T B [expr {$ox + $fx * 22.5}] [expr {$oy - 6}] 0 \
                    [expr {$fx < 0}] 0.15 {layer=7 vcenter=true}]]
            }
            return $out
        }
        default { error "sic::views::art_text: unknown primitive [lindex $a 0]" }
    }
}

# sic::views::num V -> V as xschem writes it: an integer without ".0", else as few
# digits as it needs.
proc sic::views::num {v} {
    if {$v == round($v)} { return [expr {round($v)}] }
    return [format %g $v]
}

# sic::views::lseq_ A B -> the integers A..B.
proc sic::views::lseq_ {a b} {
    set out {}
    for {set i $a} {$i <= $b} {incr i} { lappend out $i }
    return $out
}

# sic::views::pins_spice TEXT -> the pin list of the first .subckt line.
proc sic::views::pins_spice {text} {
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> rest]} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "no .subckt line"
}

# sic::views::pins_symbol TEXT -> the pin names of the symbol, in file order.
proc sic::views::pins_symbol {text} {
    return [lmap {- p} [regexp -all -inline {B 5 [^\{]*\{name=(\S+) } $text] {set p}]
}

# sic::views::write PATH TEXT: writes one file.
proc sic::views::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
