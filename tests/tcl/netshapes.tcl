# Shared by plan.test and mirror.test: the planner's shapes of a transistor row grouped
# into nets by their own geometry, and the form in which two nets' routing is compared.
#   sictest::netshapes PLAN      dict net -> shapes {layer x0 y0 x1 y1}
#   sictest::mirrored SHAPES W   each shape as {layer y0 y1 width}, mirrored about y = W/2
#   sictest::straight SHAPES     each shape as {layer y0 y1 width}
# The layers are the library's Magic layers; the kit's diffusion and tap contacts are
# read as diffc and tapc. Diffusion, taps and wells join no net here (a strip's net is
# its contact's), so the nets are those of the wiring.

namespace eval sictest {}

# sictest::netlayer LAYER -> the layer's role: locali, mcon, metal1, via1, metal2,
# poly, pc, diffc, tapc, or {} for a layer that joins nothing.
proc sictest::netlayer {layer} {
    switch -- $layer {
        mvpdc - mvndc { return diffc }
        mvnsc - mvpsc { return tapc }
        locali - mcon - metal1 - via1 - metal2 - poly - pc { return $layer }
        default { return {} }
    }
}

# sictest::joins A B: true when shapes of roles A and B join where they touch.
proc sictest::joins {a b} {
    set pairs {
        locali locali  locali mcon  locali pc  locali diffc  locali tapc
        mcon metal1  metal1 metal1  metal1 via1  via1 metal2  metal2 metal2
        poly poly  poly pc
    }
    foreach {x y} $pairs {
        if {($a eq $x && $b eq $y) || ($a eq $y && $b eq $x)} { return 1 }
    }
    return 0
}

# sictest::netshapes PLAN -> dict net -> list of {layer x0 y0 x1 y1}. Shapes that touch
# or overlap on joining layers are one net; a net is named by the label that lies on
# one of its shapes (same layer). A net with no label, or with two labels, is an error.
proc sictest::netshapes {plan} {
    set shapes {}
    foreach s [dict get $plan shapes] {
        set role [sictest::netlayer [lindex $s 0]]
        if {$role ne ""} { lappend shapes [list $role {*}[lrange $s 0 4]] }
    }
    set n [llength $shapes]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    set find [list {parent i} {
        while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
        return $i
    }]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] ri - ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] rj - bx0 by0 bx1 by1
            if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} continue
            if {![sictest::joins $ri $rj]} continue
            set a [apply $find $parent $i]
            set b [apply $find $parent $j]
            if {$a != $b} { lset parent $a $b }
        }
    }
    # names from the labels
    set name [dict create]
    foreach l [dict get $plan labels] {
        lassign $l layer lx0 ly0 lx1 ly1 text
        set hit 0
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $shapes $i] - sl x0 y0 x1 y1
            if {$sl ne $layer || $lx0 < $x0 || $lx1 > $x1 || $ly0 < $y0 || $ly1 > $y1} continue
            set root [apply $find $parent $i]
            if {[dict exists $name $root] && [dict get $name $root] ne $text} {
                error "labels [dict get $name $root] and $text on one net"
            }
            dict set name $root $text
            set hit 1
            break
        }
        if {!$hit} { error "label $text lies on no $layer shape" }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set root [apply $find $parent $i]
        if {![dict exists $name $root]} {
            error "shape [lrange [lindex $shapes $i] 1 end] is on a net with no label"
        }
        dict lappend out [dict get $name $root] [lrange [lindex $shapes $i] 1 end]
    }
    return $out
}

# sictest::um V: V rounded to 0.001 um and printed with 3 decimals (no -0.000).
proc sictest::um {v} {
    return [format %.3f [expr {round($v * 1000) / 1000.0 + 0.0}]]
}

# sictest::straight SHAPES -> sorted {layer y0 y1 width}.
proc sictest::straight {shapes} {
    return [lsort [lmap s $shapes {
        lassign $s layer x0 y0 x1 y1
        list $layer [sictest::um $y0] [sictest::um $y1] [sictest::um [expr {$x1 - $x0}]]
    }]]
}

# sictest::mirrored SHAPES W -> sorted {layer y0 y1 width} of the shapes mirrored
# about the row's centre line y = W/2.
proc sictest::mirrored {shapes w} {
    return [lsort [lmap s $shapes {
        lassign $s layer x0 y0 x1 y1
        list $layer [sictest::um [expr {$w - $y1}]] [sictest::um [expr {$w - $y0}]] \
            [sictest::um [expr {$x1 - $x0}]]
    }]]
}
