# sicmatch placement: a parent cell built from drawn cells.
#   sic::pins  CELL ?-at {X Y}? ?-orient N|V|H|R180?   pin rectangles of a drawn cell
#   sic::bbox  CELL ?-at {X Y}? ?-orient N|V|H|R180? ?-layers {metal2 ...}?
#   sic::parent -name NAME -place {{CELL X Y ?ORIENT?} ...} -pins {P ...}
#               -shapes {{LAYER X0 Y0 X1 Y1} ...} -labels {{LAYER X0 Y0 X1 Y1 PIN} ...}
#               ?-uses {PIN power|ground ...}?
# sic::pins and sic::bbox read CELL.mag from [sic::outdir] (pure Tcl: they run in tclsh)
# and give um in the parent's frame: a cell placed at X Y with ORIENT N (as drawn),
# V (upside down: y to -y), H (x to -x) or R180, its own origin at X Y.
# sic::parent draws NAME.mag in Magic: the placed cells, the parent's own wiring and
# its pin labels, the pins in the order given. The parent's schematic is the designer's
# (an xschem schematic that places the cells' symbols).

namespace eval sic {}
namespace eval sic::place {}

# sic::place::xform RECT X Y ORIENT -> RECT moved into the parent's frame.
proc sic::place::xform {rect x y orient} {
    lassign $rect x0 y0 x1 y1
    switch -- $orient {
        N    { set a $x0; set b $y0; set c $x1; set d $y1 }
        V    { set a $x0; set b [expr {-$y1}]; set c $x1; set d [expr {-$y0}] }
        H    { set a [expr {-$x1}]; set b $y0; set c [expr {-$x0}]; set d $y1 }
        R180 { set a [expr {-$x1}]; set b [expr {-$y1}]; set c [expr {-$x0}]; set d [expr {-$y0}] }
        default { error "-orient $orient: not N, V, H or R180" }
    }
    return [lmap v [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]] {
        sic::kit::snap $v}]
}

sic::command sic::pins -synopsis "sic::pins CELL ?-at {X Y}? ?-orient N|V|H|R180?" \
    -draws "every port label of CELL.mag in \[sic::outdir\] (tclsh or Magic), {LAYER X0 Y0 X1 Y1} in um in the parent's frame" \
    -pins {} \
    -spec {
        {at {0 0} any "{X Y}: where the cell's own origin lands in the parent, um, on the 0.005 um grid"}
        {orient N {oneof N V H R180} "N (as drawn), V (upside down: y to -y), H (left-right: x to -x) or R180 (both)"}
    }

sic::command sic::bbox -synopsis "sic::bbox CELL ?-at {X Y}? ?-orient N|V|H|R180? ?-layers {LAYER ...}?" \
    -draws "the box {X0 Y0 X1 Y1} of the own shapes of CELL.mag in \[sic::outdir\] (tclsh or Magic), in the parent's frame" \
    -pins {} \
    -spec {
        {at {0 0} any "{X Y}: where the cell's own origin lands in the parent, um, on the 0.005 um grid"}
        {orient N {oneof N V H R180} "N (as drawn), V (upside down: y to -y), H (left-right: x to -x) or R180 (both)"}
        {layers {} any "the Magic layers whose shapes make the box; every layer when empty" "every layer"}
    }

sic::command sic::parent -synopsis "sic::parent -name NAME -place {{CELL X Y ?ORIENT?} ...} -pins {PIN ...} -labels {...} ?-option value ...?" \
    -draws "NAME.mag in Magic only: the placed cells, the parent's own shapes, its pin labels in the order of -pins" \
    -pins "those of -pins, in order" \
    -spec {
        {name {} required "cell name: letters, digits and _"}
        {place {} required "{{CELL X Y ?N|V|H|R180?} ...}: cells drawn before into [sic::outdir], each with its own origin at X Y um"}
        {pins {} required "the parent's pins, in port order; each needs a label"}
        {shapes {} any "{{LAYER X0 Y0 X1 Y1} ...}: the parent's own shapes, um" "none"}
        {labels {} any "{{LAYER X0 Y0 X1 Y1 PIN} ...}: pin labels, each on a pin of -pins" "none"}
        {uses {} any "{PIN power|ground ...}: port uses; every other pin is a signal" "none"}
    }

# sic::place::options CMD ARGS -> dict at, orient (and layers for sic::bbox); checks each.
proc sic::place::options {cmd arglist} {
    set o [sic::options $cmd [sic::spec $cmd] $arglist]
    set at [dict get $o at]
    if {[catch {llength $at} n] || $n != 2 || ![string is double -strict [lindex $at 0]]
            || ![string is double -strict [lindex $at 1]]} {
        error "$cmd: option -at must be two numbers in um (given: $at)"
    }
    foreach v $at {
        if {![sic::kit::ongrid $v]} { error "$cmd: option -at $at is off the $sic::kit::grid um grid" }
    }
    return $o
}

# sic::place::read CMD CELL -> the cell read by sic::magfile::read from [sic::outdir].
proc sic::place::read {cmd cell} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$cmd: cell name $cell is not letters, digits and _"
    }
    set path [file join [sic::outdir] $cell.mag]
    if {![file isfile $path]} {
        error "$cmd: cell $cell is not drawn in [sic::outdir] (no $cell.mag)"
    }
    return [sic::magfile::read $path]
}

# sic::pins CELL ?options? -> dict PIN -> {{LAYER X0 Y0 X1 Y1} ...}: every port label
# of the cell (a pin may have several), in the order of the ports.
proc sic::pins {cell args} {
    if {[sic::helpcall sic::pins [concat [list $cell] $args]]} return
    set o [sic::place::options sic::pins $args]
    lassign [dict get $o at] x y
    set m [sic::place::read sic::pins $cell]
    set ports {}
    foreach l [dict get $m labels] {
        lassign $l layer x0 y0 x1 y1 text idx
        if {$idx > 0} { lappend ports [list $idx $text $layer $x0 $y0 $x1 $y1] }
    }
    if {![llength $ports]} { error "sic::pins: cell $cell has no ports" }
    set out [dict create]
    foreach p [lsort -integer -index 0 $ports] {
        lassign $p idx text layer x0 y0 x1 y1
        dict lappend out $text [concat $layer [sic::place::xform [list $x0 $y0 $x1 $y1] $x $y [dict get $o orient]]]
    }
    return $out
}

# sic::bbox CELL ?options? -> {X0 Y0 X1 Y1}: the box of the cell's own shapes (of
# -layers, all when none), in the parent's frame.
proc sic::bbox {cell args} {
    if {[sic::helpcall sic::bbox [concat [list $cell] $args]]} return
    set o [sic::place::options sic::bbox $args]
    lassign [dict get $o at] x y
    set m [sic::place::read sic::bbox $cell]
    if {[catch {sic::magfile::bbox [dict get $m rects] [dict get $o layers]} bb]} {
        error "sic::bbox: cell $cell: $bb"
    }
    return [sic::place::xform $bb $x $y [dict get $o orient]]
}

# sic::parent ARGS: draws NAME.mag in [sic::outdir] from placed cells, shapes and pin
# labels; an error and no file when a placed cell is missing, a pin has no label, a
# label names no pin, or outside Magic.
proc sic::parent {args} {
    if {[sic::helpcall sic::parent $args]} return
    set o [sic::options sic::parent [sic::spec sic::parent] $args]
    set name [dict get $o name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "sic::parent: option -name must be a cell name of letters, digits and _ (given: $name)"
    }
    set children {}
    foreach p [dict get $o place] {
        lassign $p cell x y orient
        if {$orient eq ""} { set orient N }
        if {[llength $p] < 3 || [llength $p] > 4 || $orient ni {N V H R180}
                || ![string is double -strict $x] || ![string is double -strict $y]} {
            error "sic::parent: option -place: each entry is {CELL X Y ?N|V|H|R180?} (given: $p)"
        }
        if {$cell eq $name} { error "sic::parent: option -place: $name cannot place itself" }
        sic::place::read sic::parent $cell
        lappend children [list $cell [file join [sic::outdir] $cell.mag] $orient $x $y]
    }
    set pins [dict get $o pins]
    foreach s [dict get $o shapes] {
        if {[llength $s] != 5} { error "sic::parent: option -shapes: {LAYER X0 Y0 X1 Y1} (given: $s)" }
    }
    set labelled {}
    foreach l [dict get $o labels] {
        if {[llength $l] != 6} { error "sic::parent: option -labels: {LAYER X0 Y0 X1 Y1 PIN} (given: $l)" }
        if {[lindex $l 5] ni $pins} {
            error "sic::parent: option -labels: [lindex $l 5] is not in -pins ($pins)"
        }
        lappend labelled [lindex $l 5]
    }
    foreach p $pins {
        if {$p ni $labelled} { error "sic::parent: option -pins: pin $p has no label" }
    }
    if {![sic::draw::inmagic]} {
        error "sic::parent: draws in Magic only (tclsh writes no .mag)"
    }
    set shapes [lmap s [dict get $o shapes] {
        concat [lindex $s 0] [lmap v [lrange $s 1 4] {sic::kit::snap $v}]}]
    set plan [dict create shapes $shapes labels [dict get $o labels] pins $pins]
    file mkdir [sic::outdir]
    sic::draw::cell $name $plan $pins [file join [sic::outdir] $name.mag] [dict get $o uses] $children
    return $name
}
