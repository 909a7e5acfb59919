# Tests of the .mag reader (lib/magfile.tcl sic::magfile::read, sic::magfile::bbox) on
# the cells of tests/cases/magfile and on cells Magic draws: rectangles in um per
# layer, labels with their port indices (rlabel and flabel, with and without the
# sticky s), use lines, the bounding box, and the errors for a missing file and a file
# that is not a Magic cell.
# magfile-* tests run in tclsh. magfile-magic-* load the same cells in Magic and draw
# two more (one run, temporary folder); Magic's own reading is the reference. Without
# magic on PATH they fail.
#
# Cells (tests/cases/magfile):
#   scale_1_2.mag     magscale 1 2 (0.005 um a unit): checkpaint, mvndiff, two metal1,
#                     one metal2 rectangle; ports IN 1 (flabel s), OUT 2 (rlabel),
#                     VSS 3 (rlabel s), EN 4 (flabel); label note (rlabel, no port)
#   scale_1_1.mag     magscale 1 1 (0.01 um a unit): two metal1 rectangles, port A 1
#   no_magscale.mag   the same as scale_1_1.mag without the magscale line; Magic reads
#                     it at 0.01 um a unit
#   with_use.mag      one metal1 rectangle, a use of child_cell, port A 1
#   not_magic.mag     SPICE text
#   empty.mag         no text

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval sictest::magfiletest {
    namespace import ::tcltest::*

    variable cases [file normalize [file join $sictest::here .. cases magfile]]

    # case NAME: the path of tests/cases/magfile/NAME.mag.
    proc case {name} {
        variable cases
        set p [file join $cases $name.mag]
        if {![file exists $p]} { error "missing test cell $p" }
        return $p
    }

    # um LIST: each number of LIST printed %.3f, so that 0.5, 0.50 and 0.500 compare
    # equal.
    proc um {list} {
        return [lmap v $list {format %.3f $v}]
    }

    # label_um L: the label {layer x0 y0 x1 y1 text index} with its box printed %.3f.
    proc label_um {l} {
        return [lreplace $l 1 4 {*}[um [lrange $l 1 4]]]
    }

    # rects NAME: the reader's rectangles of NAME, dict layer -> boxes, each box %.3f.
    proc rects {name} {
        dict map {layer boxes} [dict get [sic::magfile::read [case $name]] rects] {
            lmap b $boxes {um $b}
        }
    }

    # labels NAME: the reader's labels of NAME, coordinates %.3f.
    proc labels {name} {
        lmap l [dict get [sic::magfile::read [case $name]] labels] {label_um $l}
    }

    # label NAME TEXT: the reader's label TEXT of cell NAME.
    proc label {name text} {
        foreach l [labels $name] {
            if {[lindex $l 5] eq $text} { return $l }
        }
        error "no label $text in $name"
    }

    # --- rectangles ---

    test magfile-rects-1 {magscale 1 2: rectangles in um, 0.005 um a unit} -body {
        rects scale_1_2
    } -result {mvndiff {{0.000 0.000 1.000 0.420}} metal1 {{-0.100 -0.100 0.500 0.200} {0.750 0.050 1.250 0.350}} metal2 {{-0.300 1.500 1.500 1.800}}}

    test magfile-rects-2 {checkpaint, labels and properties are no layers} -body {
        lsort [dict keys [rects scale_1_2]]
    } -result {metal1 metal2 mvndiff}

    test magfile-rects-3 {magscale 1 1: 0.01 um a unit} -body {
        rects scale_1_1
    } -result {metal1 {{0.000 0.000 1.000 0.500} {-0.300 0.600 0.400 0.900}}}

    test magfile-rects-4 {no magscale line: 0.01 um a unit, as Magic reads it} -body {
        rects no_magscale
    } -result {metal1 {{0.000 0.000 1.000 0.500} {-0.300 0.600 0.400 0.900}}}

    test magfile-rects-5 {the use's box line is no rectangle} -body {
        rects with_use
    } -result {metal1 {{0.000 0.000 0.500 0.250}}}

    # --- labels and ports ---

    test magfile-labels-1 {labels in file order: layer, box (um), text, port index} -body {
        labels scale_1_2
    } -result {{metal2 -0.300 1.500 0.000 1.800 OUT 2} {metal1 0.750 0.050 1.250 0.350 IN 1} {metal1 -0.100 -0.100 0.200 0.200 VSS 3} {metal2 1.200 1.500 1.500 1.800 EN 4} {mvndiff 0.000 0.000 0.100 0.100 note 0}}

    test magfile-rlabel-1 {rlabel LAYER X0 Y0 X1 Y1 POS TEXT, then port 2} -body {
        label scale_1_2 OUT
    } -result {metal2 -0.300 1.500 0.000 1.800 OUT 2}

    test magfile-rlabel-2 {rlabel with the sticky s, then port 3} -body {
        label scale_1_2 VSS
    } -result {metal1 -0.100 -0.100 0.200 0.200 VSS 3}

    test magfile-flabel-1 {flabel with the sticky s, font, size, rotation, offsets, then port 1} -body {
        label scale_1_2 IN
    } -result {metal1 0.750 0.050 1.250 0.350 IN 1}

    test magfile-flabel-2 {flabel without the sticky s, then port 4} -body {
        label scale_1_2 EN
    } -result {metal2 1.200 1.500 1.500 1.800 EN 4}

    test magfile-label-noport-1 {a label with no port line: index 0} -body {
        label scale_1_2 note
    } -result {mvndiff 0.000 0.000 0.100 0.100 note 0}

    test magfile-label-scale-1 {magscale 1 1: the label box at 0.01 um a unit} -body {
        labels scale_1_1
    } -result {{metal1 0.000 0.000 0.200 0.200 A 1}}

    # --- uses ---

    test magfile-uses-1 {use line: the child's name; no use: an empty list} -body {
        list [dict get [sic::magfile::read [case with_use]] uses] \
            [dict get [sic::magfile::read [case scale_1_2]] uses]
    } -result {child_cell {}}

    # --- bounding box ---

    test magfile-bbox-1 {bbox of every layer (um)} -body {
        um [sic::magfile::bbox [dict get [sic::magfile::read [case scale_1_2]] rects]]
    } -result {-0.300 -0.100 1.500 1.800}

    test magfile-bbox-2 {bbox of the layers given} -body {
        set r [dict get [sic::magfile::read [case scale_1_2]] rects]
        list [um [sic::magfile::bbox $r mvndiff]] [um [sic::magfile::bbox $r {mvndiff metal1}]]
    } -result {{0.000 0.000 1.000 0.420} {-0.100 -0.100 1.250 0.420}}

    test magfile-bbox-3 {bbox of layers with no shapes: an error naming them} -body {
        set r [dict get [sic::magfile::read [case scale_1_2]] rects]
        list [catch {sic::magfile::bbox $r {poly mvpdiff}} msg] [string match "*poly mvpdiff*" $msg]
    } -result {1 1}

    # --- errors ---

    test magfile-missing-1 {a missing file: an error naming the path} -body {
        set p [file join [sictest::tmpdir magfile] nocell.mag]
        list [catch {sic::magfile::read $p} msg] [expr {[string first $p $msg] >= 0}]
    } -result {1 1}

    test magfile-notmagic-1 {SPICE text: an error naming the path, not a Magic cell} -body {
        set p [case not_magic]
        list [catch {sic::magfile::read $p} msg] [expr {[string first $p $msg] >= 0}] \
            [string match "*not a Magic cell*" $msg]
    } -result {1 1 1}

    test magfile-notmagic-2 {an empty file: an error naming the path, not a Magic cell} -body {
        set p [case empty]
        list [catch {sic::magfile::read $p} msg] [expr {[string first $p $msg] >= 0}] \
            [string match "*not a Magic cell*" $msg]
    } -result {1 1 1}

    test magfile-notmagic-3 {a folder: an error naming the path} -body {
        set p [sictest::tmpdir magfile]
        list [catch {sic::magfile::read $p} msg] [expr {[string first $p $msg] >= 0}]
    } -result {1 1}

    # --- Magic: the cells loaded in Magic, and two drawn cells; one run ---

    # The case cells Magic loads, with their port texts.
    variable loaded {scale_1_2 {IN OUT VSS EN} scale_1_1 A no_magscale A}

    variable magic {}
    proc magic {} {
        variable magic
        variable loaded
        if {[dict size $magic]} { return $magic }
        set root [sictest::tmpdir magfile-magic]
        set drawn [file join $root drawn]
        set body "    file mkdir [list $drawn]\n    sic::outdir [list $drawn]\n"
        append body "    sic::mirror -dev pfet_g5v0d10v5 -w 1 -l 1 -ratio {1 2} -nf 1 -pattern interdigit -dummies 1 -name mirror_small\n"
        append body "    sic::guardring -around mirror_small -kind pdiff_nwell -shield met1 -name gr_small\n"
        append body "    units microns\n"
        dict for {name ports} $loaded {
            file copy [case $name] [file join $root $name.mag]
            append body "    load $name -silent\n    select top cell\n"
            append body "    sictest_out bbox-$name \[box values\]\n"
            foreach t $ports {
                append body "    sictest_out port-$name-$t \[port $t index\]\n"
            }
        }
        foreach name {mirror_small gr_small} {
            append body "    load $name -silent\n    select top cell\n"
            append body "    sictest_out bbox-$name \[box values\]\n"
        }
        append body "    sictest_out done 1\n"
        set magic [sictest::magic $root $body]
        dict set magic drawn $drawn
        return $magic
    }

    # same A B: two lists of numbers equal within 1e-6.
    proc same {a b} {
        if {[llength $a] != [llength $b]} { return 0 }
        foreach x $a y $b { if {abs($x - $y) > 1e-6} { return 0 } }
        return 1
    }

    # reader_bbox PATH: the reader's bbox of every layer of PATH.
    proc reader_bbox {path} {
        return [sic::magfile::bbox [dict get [sic::magfile::read $path] rects]]
    }

    test magfile-magic-bbox-1 {scale_1_2: the reader's bbox equals Magic's (um)} -body {
        list [same [reader_bbox [case scale_1_2]] [dict get [magic] bbox-scale_1_2]] [dict get [magic] bbox-scale_1_2]
    } -result {1 {-0.3 -0.1 1.5 1.8}}

    test magfile-magic-bbox-2 {scale_1_1: the reader's bbox equals Magic's (um)} -body {
        list [same [reader_bbox [case scale_1_1]] [dict get [magic] bbox-scale_1_1]] [dict get [magic] bbox-scale_1_1]
    } -result {1 {-0.3 0 1 0.9}}

    test magfile-magic-bbox-3 {no_magscale: the reader's bbox equals Magic's (um)} -body {
        list [same [reader_bbox [case no_magscale]] [dict get [magic] bbox-no_magscale]] [dict get [magic] bbox-no_magscale]
    } -result {1 {-0.3 0 1 0.9}}

    test magfile-magic-bbox-4 {Magic reads no_magscale.mag and scale_1_1.mag alike} -body {
        same [dict get [magic] bbox-no_magscale] [dict get [magic] bbox-scale_1_1]
    } -result 1

    test magfile-magic-ports-1 {the reader's port indices equal Magic's} -body {
        set bad {}
        dict for {name ports} $loaded {
            foreach l [dict get [sic::magfile::read [case $name]] labels] {
                lassign $l layer x0 y0 x1 y1 text idx
                if {$idx == 0} continue
                set m [dict get [magic] port-$name-$text]
                if {$m ne $idx} { lappend bad "$name $text: reader $idx, Magic $m" }
            }
        }
        set bad
    } -result {}

    test magfile-magic-drawn-1 {mirror_small drawn by Magic: the reader's bbox equals Magic's} -body {
        same [reader_bbox [file join [dict get [magic] drawn] mirror_small.mag]] [dict get [magic] bbox-mirror_small]
    } -result 1

    test magfile-magic-drawn-2 {gr_small drawn by Magic (sic::guardring): the reader's bbox equals Magic's} -body {
        same [reader_bbox [file join [dict get [magic] drawn] gr_small.mag]] [dict get [magic] bbox-gr_small]
    } -result 1

    test magfile-magic-drawn-3 {mirror_small: the reader's ports equal the .mag port lines (text, layer, box, index)} -body {
        set path [file join [dict get [magic] drawn] mirror_small.mag]
        set text [sictest::read $path]
        set u [sictest::mag_unit $text]
        set want {}
        foreach p [sictest::mag_port_labels $text] {
            lassign $p t layer x0 y0 x1 y1 i
            lappend want [label_um [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $u}}] $t $i]]
        }
        set got {}
        foreach l [dict get [sic::magfile::read $path] labels] {
            if {[lindex $l 6] > 0} { lappend got [label_um $l] }
        }
        # 5 pins, 9 labels: D0 below the row, D1 above; G and S at both sides' tracks;
        # the body B on the lower tap's metal1 and on both taps' metal2
        list [expr {[lsort $got] eq [lsort $want]}] [llength $got]
    } -result {1 9}

    test magfile-magic-drawn-4 {gr_small: the reader's use list is the inner cell} -body {
        dict get [sic::magfile::read [file join [dict get [magic] drawn] gr_small.mag]] uses
    } -result mirror_small

    sictest::cleanup
    cleanupTests
}
namespace delete sictest::magfiletest
