# sicmatch drawer: paints a plan in Magic and saves NAME.mag. The only file that
# speaks to Magic; everything it paints comes from the planner's shapes and labels.

namespace eval sic::draw {}

# sic::draw::inmagic: true inside Magic (its `paint` command exists).
proc sic::draw::inmagic {} {
    return [expr {[info commands ::magic::paint] ne "" || [info commands ::paint] ne ""
        && [info commands ::box] ne ""}]
}

# sic::draw::free NAME PATH: frees the name NAME, and the name Magic gives a cell that
# `save PATH` wrote (PATH without .mag), of any cell in memory from an earlier call, so
# that the cell is drawn afresh and saved under PATH. A cell placed in another cell in
# memory is renamed sic_replaced_N (the other cell keeps it as it was); any other cell
# is deleted. Names that no cell has are left alone: Magic prints nothing.
proc sic::draw::free {name path} {
    foreach c [lsort -unique [list $name [file rootname $path]]] {
        if {[cellname list exists $c] eq "0"} continue
        if {[llength [cellname list parents $c]]} {
            set i 0
            while {[cellname list exists sic_replaced_$i] ne "0"} { incr i }
            cellname rename $c sic_replaced_$i
        } else {
            cellname delete $c
        }
    }
}

# sic::draw::cell NAME PLAN PINS PATH ?USES?: paints every shape, labels each pin on
# its metal, makes the pins ports in the order of PINS, and saves the cell to PATH.
# USES maps a pin to its port use (power, ground); every other pin is a signal.
# The plan's netlabels (optional) name inner nets without making them ports.
# CHILDREN {{NAME PATH ?ORIENT X Y?} ...}: cells placed in this one, each with its own
# origin at X Y (um) and ORIENT N (as drawn), V (upside down), H (left-right) or R180;
# default N at the origin (sic::guardring).
proc sic::draw::cell {name plan pins path {uses {}} {children {}}} {
    # A fresh cell in memory, never one read from an older NAME.mag on the path.
    load sic_scratch -silent
    sic::draw::free $name $path
    cellname create $name
    load $name -silent
    foreach child $children {
        lassign $child cname cpath orient x y
        if {$orient eq ""} { set orient N; set x 0; set y 0 }
        set turn [dict get {N {} V v H h R180 180} $orient]
        addpath [file dirname [file normalize $cpath]]
        box values 0 0 0 0
        getcell $cname {*}$turn child 0 0 parent ${x}um ${y}um
    }
    foreach s [dict get $plan shapes] {
        lassign $s layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
    foreach l [dict get $plan labels] {
        lassign $l layer x0 y0 x1 y1 text
        set idx [expr {[lsearch -exact $pins $text] + 1}]
        if {$idx == 0} {
            error "sic::draw::cell: label $text is not a pin of $name ($pins)"
        }
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $text c $layer
        port make $idx
        if {[port $text index] != $idx} {
            error "sic::draw::cell: label $text did not become port $idx of $name"
        }
        port $text class inout
        port $text use [expr {[dict exists $uses $text] ? [dict get $uses $text] : "signal"}]
    }
    # names of inner nets (no ports), so that an extraction keeps the planner's names
    if {[dict exists $plan netlabels]} {
        foreach l [dict get $plan netlabels] {
            lassign $l layer x0 y0 x1 y1 text
            box values ${x0}um ${y0}um ${x1}um ${y1}um
            label $text c $layer
        }
    }
    select top cell
    property LEFclass BLOCK
    save $path
    if {[llength $children]} {
        # The children lie beside the parent: drop the folder Magic wrote on its use
        # line, so the cells read the same from any copy of the folder.
        set f [open $path]; set text [read $f]; close $f
        regsub -all -line {^(use \S+ +\S+) \S+$} $text {\1} text
        set f [open $path w]; puts -nonewline $f $text; close $f
    }
}
