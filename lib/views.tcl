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
    set sym [sic::views::symbol $name [dict get $plan pins]]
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
# line per distinct terminal set, `m` the number of fingers so connected.
proc sic::views::spice {name pins devices model w l call} {
    set lines {}
    set i 0
    foreach key [lsort [dict keys $devices]] {
        set d [dict get $devices $key]
        set tag [expr {[dict get $d letter] eq "D" ? "DUM" : [dict get $d letter]}]
        lappend lines "X${tag}$i [join $key { }] $model W=$w L=$l m=[dict get $d m]"
        incr i
    }
    return [subckt $name $pins $call $lines]
}

# sic::views::symbol NAME PINS -> text of NAME.sym (xschem 3, type subcircuit).
# Pins alternate left and right from the top, in the order given; @pinlist keeps it.
# spice_sym_def makes xschem write the cell's own subcircuit, read from NAME.spice
# beside the symbol (found on XSCHEM_LIBRARY_PATH as the symbol is), into the netlist
# of any schematic that places the symbol: the netlist holds every drawn device.
proc sic::views::symbol {name pins} {
    set n [llength $pins]
    set rows [expr {($n + 1) / 2}]
    set h [expr {$rows * 20 + 20}]
    set top [expr {-$h / 2}]
    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n"
    append out "spice_sym_def=\"tcleval(\[read_data_nonewline \[abs_sym_path $name.spice\]\])\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    append out "L 4 -130 $top 130 $top {}\nL 4 -130 [expr {-$top}] 130 [expr {-$top}] {}\n"
    append out "L 4 -130 $top -130 [expr {-$top}] {}\nL 4 130 $top 130 [expr {-$top}] {}\n"
    set i 0
    foreach p $pins {
        set y [expr {$top + 20 + ($i / 2) * 20}]
        if {$i % 2 == 0} {
            append out "B 5 -152.5 [expr {$y - 2.5}] -147.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
            append out "L 4 -150 $y -130 $y {}\n"
            append out "T {$p} -125 [expr {$y - 4}] 0 0 0.2 0.2 {}\n"
        } else {
            append out "B 5 147.5 [expr {$y - 2.5}] 152.5 [expr {$y + 2.5}] {name=$p dir=inout}\n"
            append out "L 4 130 $y 150 $y {}\n"
            append out "T {$p} 125 [expr {$y - 4}] 0 1 0.2 0.2 {}\n"
        }
        incr i
    }
    append out "T {@symname} -60 [expr {-$top + 5}] 0 0 0.3 0.3 {}\n"
    append out "T {@name} 135 [expr {$top - 20}] 0 0 0.2 0.2 {}\n"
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
