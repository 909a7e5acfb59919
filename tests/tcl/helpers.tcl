# Shared set-up of the sicmatch tcltest files (sourced by each *.test; not a test file).
# Puts lib/ first on auto_path, loads sicmatch, and gives: temporary folders, one Magic
# run on a script, and readers of the .spice, .sym and .mag views that do not use the
# library's own readers.
#   sictest::plan ARGS          the plan of `sic::pair ARGS` (tclsh, no Magic)
#   sictest::tmpdir TAG         a new empty folder, deleted by sictest::cleanup
#   sictest::magic DIR BODY     runs BODY in Magic (sky130A), cwd DIR; returns the dict
#                               of the `SIC KEY VALUE` lines BODY prints with sictest_out;
#                               sictest::said holds all that Magic printed
#   sictest::names MSG OPT VAL  true when MSG names option OPT and the value VAL

package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval sictest {
    variable here [file dirname [file normalize [info script]]]
    variable lib [file normalize [file join $here .. .. lib]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable grid 0.005
    # Base call of the planner tests: the small nfet point.
    variable base {-dev nfet_g5v0d10v5 -w 1 -l 0.5}
    if {![info exists tmpdirs]} { variable tmpdirs {} }
}

if {[lindex $::auto_path 0] ne $sictest::lib} {
    set ::auto_path [linsert $::auto_path 0 $sictest::lib]
}
package require sicmatch

# sictest::plan ARGS: the plan of sic::pair ARGS, the options validated first.
proc sictest::plan {args} {
    return [sic::pair_plan [sic::pair_options $args]]
}

# sictest::tmpdir TAG: a new empty folder under TMPDIR (or /tmp).
proc sictest::tmpdir {tag} {
    variable tmpdirs
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set i 0
    while {[file exists [set d [file join $base sicmatch-$tag-[pid]-$i]]]} { incr i }
    file mkdir $d
    lappend tmpdirs $d
    return $d
}

# sictest::cleanup: deletes the folders sictest::tmpdir made.
proc sictest::cleanup {} {
    variable tmpdirs
    foreach d $tmpdirs { file delete -force -- $d }
    set tmpdirs {}
}

# sictest::listing DIR: the sorted names in DIR, hidden files included.
proc sictest::listing {dir} {
    set names [glob -nocomplain -tails -directory $dir * .*]
    return [lsort [lmap n $names {expr {$n in {. ..} ? [continue] : $n}}]]
}

# sictest::read PATH: the text of a file.
proc sictest::read {path} {
    set f [open $path r]
    set text [::read $f]
    close $f
    return $text
}

# sictest::magic DIR BODY: writes DIR/run.tcl (sicmatch loaded, then BODY), runs
# `magic -dnull -noconsole -rcfile sky130A.magicrc run.tcl` in DIR, and returns the dict
# of the lines `SIC KEY VALUE` (BODY prints them with `sictest_out KEY VALUE`). All
# that Magic printed stays in sictest::said until the next run.
# Magic missing from PATH, a missing startup file, a Magic that does not finish in
# 300 s, or an error in BODY is an error: the calling test fails.
proc sictest::magic {dir body} {
    variable lib
    variable pdk
    set exe [auto_execok magic]
    if {$exe eq ""} { error "magic is not on PATH" }
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} { error "no Magic startup file $rc" }
    set timeout [auto_execok timeout]
    if {$timeout eq ""} { error "timeout is not on PATH" }
    set script [file join $dir run.tcl]
    set f [open $script w]
    puts $f [list set ::auto_path [linsert $::auto_path 0 $lib]]
    puts $f {proc sictest_out {key value} { puts [list SIC $key $value] }}
    puts $f "if {\[catch {\n    package require sicmatch\n$body\n} err\]} {"
    puts $f {    puts [list SIC error $err]}
    puts $f "}\nquit -noprompt"
    close $f
    set here [pwd]
    cd $dir
    set code [catch {exec {*}$timeout 300 {*}$exe -dnull -noconsole \
        -rcfile $rc $script < /dev/null 2>@1} out]
    cd $here
    if {$code} { error "magic failed: $out" }
    variable said $out
    set res [dict create]
    foreach line [split $out \n] {
        if {[string match "SIC *" $line] && [llength $line] == 3} {
            dict set res [lindex $line 1] [lindex $line 2]
        }
    }
    if {[dict exists $res error]} { error "error in Magic: [dict get $res error]" }
    if {![dict exists $res done]} { error "the Magic script did not finish: $out" }
    return $res
}

# sictest::names MSG OPT VAL: MSG holds OPT and VAL each as a whole word.
proc sictest::names {msg opt val} {
    set b {(^|[\s(:=,])}
    set e {($|[\s):,])}
    set o [regsub -all {[][\\.*+?(){}^$|]} $opt {\\&}]
    set v [regsub -all {[][\\.*+?(){}^$|]} $val {\\&}]
    return [expr {[regexp "$b$o$e" $msg] && [regexp "$b$v$e" $msg]}]
}

# sictest::ongrid V: V (um) lies on the 0.005 um grid and prints with 3 decimals or less.
proc sictest::ongrid {v} {
    variable grid
    set n [expr {$v / $grid}]
    return [expr {abs($n - round($n)) < 1e-6 && [regexp {^-?\d+(\.\d{1,3})?$} $v]}]
}

# --- view readers (independent of sic::views::pins_*) ---

# sictest::spice_pins TEXT: the pins of the .subckt line (with its + continuations).
proc sictest::spice_pins {text} {
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line]} {
            return [lrange [regexp -all -inline {\S+} $line] 2 end]
        }
    }
    error "no .subckt line"
}

# sictest::spice_devices TEXT: one dict per X line: name d g s b model W L m.
proc sictest::spice_devices {text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set f [regexp -all -inline {\S+} $line]
        set d [dict create name [lindex $f 0] d [lindex $f 1] g [lindex $f 2] \
            s [lindex $f 3] b [lindex $f 4] model [lindex $f 5]]
        foreach p [lrange $f 6 end] {
            lassign [split $p =] k v
            dict set d $k $v
        }
        lappend out $d
    }
    return $out
}

# sictest::sym_pins TEXT: the names of the pin boxes (B 5 lines), in file order.
proc sictest::sym_pins {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> attrs]
                && [regexp {(?:^|\s)name=([^\s\}]+)} $attrs -> name]} {
            lappend out $name
        }
    }
    return $out
}

# sictest::mag_ports TEXT: dict index -> {text layer x0 y0 x1 y1 use} of each port
# in the << labels >> section (a label line, then its `port` line); of a port with
# several labels, the last.
proc sictest::mag_ports {text} {
    set ports [dict create]
    foreach p [sictest::mag_port_labels $text] {
        lassign $p t layer x0 y0 x1 y1 idx use
        dict set ports $idx [list $t $layer $x0 $y0 $x1 $y1 $use]
    }
    return $ports
}

# sictest::mag_port_labels TEXT: every port label of a .mag text, in file order, as
# {text layer x0 y0 x1 y1 index use} (a port may have several labels).
proc sictest::mag_port_labels {text} {
    set out {}
    set inlabels 0
    set last {}
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set inlabels [expr {$line eq "<< labels >>"}]
            continue
        }
        if {!$inlabels} continue
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            rlabel - flabel {
                # rlabel|flabel LAYER ?s? X0 Y0 X1 Y1 ... TEXT (s: sticky)
                set i [expr {[lindex $f 2] eq "s" ? 3 : 2}]
                set last [list [lindex $f end] [lindex $f 1] {*}[lrange $f $i [expr {$i + 3}]]]
            }
            port { lappend out [list {*}$last [lindex $f 1] [lindex $f 3]] }
        }
    }
    return $out
}

# sictest::mag_pins TEXT: the port texts ordered by port index.
proc sictest::mag_pins {text} {
    set ports [sictest::mag_ports $text]
    return [lmap i [lsort -integer [dict keys $ports]] {lindex [dict get $ports $i] 0}]
}

# sictest::mag_unit TEXT: um per .mag unit (magscale N D over the 0.01 um lambda).
proc sictest::mag_unit {text} {
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> n d]} {
        error "no magscale line"
    }
    return [expr {0.01 * $n / $d}]
}

# --- shared by mirror.test, guardring.test, magfile.test ---
#   sictest::mirror_plan ARGS        the plan of `sic::mirror ARGS` (tclsh, no Magic)
#   sictest::snapshot DIR            dict file name -> text of every file in DIR
#   sictest::bad_call RC MSG CHECKS DIR ?REF?
#                                    what is wrong with a bad call's outcome ({}: nothing)
#   sictest::mag_uses TEXT           the words of each `use` line of a .mag
#   sictest::copy_cells FROM TO      copies every file of FROM into TO (made when missing)

# sictest::mirror_plan ARGS: the plan of sic::mirror ARGS, the options validated first.
proc sictest::mirror_plan {args} {
    return [sic::mirror_plan [sic::mirror_options $args]]
}

# sictest::snapshot DIR: dict name -> text of each file in DIR, names sorted.
proc sictest::snapshot {dir} {
    set out [dict create]
    foreach n [sictest::listing $dir] {
        dict set out $n [sictest::read [file join $dir $n]]
    }
    return $out
}

# sictest::bad_call RC MSG CHECKS DIR ?REF?: the problems of a bad call's outcome.
# RC must be 1 (a Tcl error); MSG must name each {option value} of CHECKS (value {}:
# the option alone); DIR must hold the files of the snapshot REF unchanged and no
# other file (REF {}: DIR empty).
proc sictest::bad_call {rc msg checks dir {ref {}}} {
    set out {}
    if {$rc != 1} { lappend out "return code $rc, not 1 (error): $msg" }
    foreach c $checks {
        lassign $c opt val
        if {[string length $val] == 0} { set val $opt }
        if {![sictest::names $msg $opt $val]} {
            lappend out "message does not name $opt $val: $msg"
        }
    }
    set now [sictest::snapshot $dir]
    set added [lmap n [dict keys $now] {expr {[dict exists $ref $n] ? [continue] : $n}}]
    set lost [lmap n [dict keys $ref] {expr {[dict exists $now $n] ? [continue] : $n}}]
    set changed [lmap n [dict keys $ref] {
        expr {[dict exists $now $n] && [dict get $now $n] ne [dict get $ref $n] ? $n : [continue]}
    }]
    if {[llength $added]} { lappend out "files written: $added" }
    if {[llength $lost]} { lappend out "files removed: $lost" }
    if {[llength $changed]} { lappend out "files changed: $changed" }
    return $out
}

# sictest::mag_uses TEXT: one list of words per `use` line, in file order.
proc sictest::mag_uses {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match "use *" $line]} { lappend out [regexp -all -inline {\S+} $line] }
    }
    return $out
}

# sictest::copy_cells FROM TO: copies every file of FROM into TO.
proc sictest::copy_cells {from to} {
    file mkdir $to
    foreach n [sictest::listing $from] {
        file copy -force -- [file join $from $n] [file join $to $n]
    }
    return $to
}

# --- shared by resarray.test, caparray.test ---
#   sictest::resarray_plan ARGS   the plan of `sic::resarray ARGS` (tclsh, no Magic)
#   sictest::caparray_plan ARGS   the plan of `sic::caparray ARGS` (tclsh, no Magic)
#   sictest::spice_x TEXT         one dict per X line: name nodes model params
#   sictest::strings DEVS A B     the series strings of two-terminal devices from net A to B
#   sictest::mag_rects TEXT LAYER the rectangles of LAYER in a .mag, in um

# sictest::resarray_plan ARGS: the plan of sic::resarray ARGS, the options validated first.
proc sictest::resarray_plan {args} {
    return [sic::resarray_plan [sic::resarray_options $args]]
}

# sictest::caparray_plan ARGS: the plan of sic::caparray ARGS, the options validated first.
proc sictest::caparray_plan {args} {
    return [sic::caparray_plan [sic::caparray_options $args]]
}

# sictest::spice_x TEXT: one dict per X line (a `+` line continues the line before):
# name, nodes (the words between the name and the model), model (the last word
# without =), params (dict, keys in lower case: w, l, m, mult).
proc sictest::spice_x {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out {}
    foreach line $lines {
        if {![string match -nocase x* $line]} continue
        set words {}
        set params [dict create]
        foreach f [regexp -all -inline {\S+} $line] {
            if {[string first = $f] > 0} {
                lassign [split $f =] k v
                dict set params [string tolower $k] $v
            } else {
                lappend words $f
            }
        }
        lappend out [dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
            model [lindex $words end] params $params]
    }
    return $out
}

# sictest::strings DEVS A B: DEVS is a list of {name n1 n2} (two-terminal devices).
# From each device on net A, in DEVS order, walks device to device through nets other
# than A and B, each of them on exactly two devices, until net B. Returns one list of
# device names per string. Error: a net on one or on more than two devices, a device
# walked twice, a device with both ends on one net, a string back on A.
proc sictest::strings {devs a b} {
    set on [dict create]
    foreach d $devs {
        lassign $d name n1 n2
        dict lappend on $n1 $name
        dict lappend on $n2 $name
    }
    set ends [dict create]
    foreach d $devs { dict set ends [lindex $d 0] [lrange $d 1 2] }
    set out {}
    set used [dict create]
    if {![dict exists $on $a]} { return {} }
    foreach start [lsort -unique [dict get $on $a]] {
        set net $a
        set dev $start
        set str {}
        while 1 {
            if {[dict exists $used $dev]} { error "device $dev walked twice (from $a)" }
            dict set used $dev 1
            lappend str $dev
            lassign [dict get $ends $dev] n1 n2
            if {$n1 eq $n2} { error "device $dev has both ends on $n1" }
            set next [expr {$n1 eq $net ? $n2 : $n1}]
            if {$next eq $b} break
            if {$next eq $a} { error "string from $a turns back to $a at $dev" }
            set others [lsearch -all -inline -not -exact [dict get $on $next] $dev]
            if {[llength $others] != 1} {
                error "net $next joins [llength [dict get $on $next]] devices: [dict get $on $next]"
            }
            set net $next
            set dev [lindex $others 0]
        }
        lappend out $str
    }
    # the strings in the order of their first device in DEVS
    set order [lmap d $devs {lindex $d 0}]
    return [lsort -command [list apply {{order x y} {
        expr {[lsearch -exact $order [lindex $x 0]] - [lsearch -exact $order [lindex $y 0]]}
    }} $order] $out]
}

# sictest::mag_rects TEXT LAYER: the `rect` lines of the << LAYER >> section of a .mag,
# each as {x0 y0 x1 y1} in um.
proc sictest::mag_rects {text layer} {
    set u [sictest::mag_unit $text]
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[string match "<< * >>" $line]} {
            set in [expr {$line eq "<< $layer >>"}]
            continue
        }
        if {$in && [string match "rect *" $line]} {
            lappend out [lmap v [lrange [regexp -all -inline {\S+} $line] 1 4] {expr {$v * $u}}]
        }
    }
    return $out
}

# --- shared by pnparray.test ---
#   sictest::pnparray_plan ARGS   the plan of `sic::pnparray ARGS` (tclsh, no Magic)
#   sictest::tally LIST           dict item -> how many times it is in LIST, keys sorted

# sictest::pnparray_plan ARGS: the plan of sic::pnparray ARGS, the options validated first.
proc sictest::pnparray_plan {args} {
    return [sic::pnparray_plan [sic::pnparray_options $args]]
}

# sictest::tally LIST: dict item -> count, the items in sorted order.
proc sictest::tally {list} {
    set out [dict create]
    foreach x [lsort $list] { dict incr out $x }
    return $out
}
