# sicmatch option parsing and help: `-option value` pairs against a table of rows.
# sic::options CMD SPEC ARGS -> dict without the dashes.
# SPEC is a list of rows {name default check ?meaning? ?shown?}; the parser reads the
# first three fields. default {} with check "required" makes the option mandatory.
# check is one of: required, posint and nonneg_int (plain decimal integers), posnum
# (a plain decimal), name, any, or a list {oneof a b c}. Every error names the option
# and the value given; an unknown option names the nearest known one (edit distance).
# meaning says what the option sets; shown is the default as the help prints it where
# the command computes it (the parser's default is then {}), and meaning says how.
#
# sic::command CMD -synopsis TEXT -draws TEXT -pins TEXT ?-spec ROWS?: registers a
# command for sic::help and for `CMD -help`; sic::spec CMD is its option list, the one
# the command's parser checks.

namespace eval sic {
    if {![info exists commands]} { variable commands [dict create] }
}

proc sic::options {cmd spec arglist} {
    set opts [dict create]
    set checks [dict create]
    foreach row $spec {
        lassign $row name default check
        dict set opts $name $default
        dict set checks $name $check
    }
    if {[llength $arglist] % 2} {
        error "$cmd: option [lindex $arglist end] has no value"
    }
    set given [dict create]
    foreach {k v} $arglist {
        set key [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $opts $key]} {
            set near [sic::nearest $key [dict keys $opts]]
            set msg "$cmd: unknown option $k (given: $v); "
            if {[llength $near]} {
                append msg "did you mean -[join $near { or -}]? "
            }
            append msg "options: -[join [dict keys $opts] {, -}]"
            if {[dict exists $sic::commands $cmd]} {
                append msg "; $cmd -help prints each option's default and meaning"
            }
            error $msg
        }
        if {[dict exists $given $key]} {
            error "$cmd: option $k given twice ($v)"
        }
        dict set given $key 1
        dict set opts $key $v
    }
    dict for {key check} $checks {
        set v [dict get $opts $key]
        switch -- [lindex $check 0] {
            required {
                if {![dict exists $given $key] || $v eq ""} {
                    error "$cmd: option -$key is required (given: none)"
                }
            }
            posint {
                if {![regexp {^[1-9][0-9]*$} $v]} {
                    error "$cmd: option -$key must be a positive integer (given: $v)"
                }
            }
            nonneg_int {
                if {![regexp {^(0|[1-9][0-9]*)$} $v]} {
                    error "$cmd: option -$key must be an integer of 0 or more (given: $v)"
                }
            }
            posnum {
                if {![sic::kit::isnum $v] || $v <= 0} {
                    error "$cmd: option -$key must be a positive number in um (given: $v)"
                }
            }
            name {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
                    error "$cmd: option -$key must be a cell name of letters, digits and _ (given: $v)"
                }
            }
            oneof {
                if {$v ni [lrange $check 1 end]} {
                    error "$cmd: option -$key must be one of [join [lrange $check 1 end] {, }] (given: $v)"
                }
            }
            any {}
            default { error "sic::options: unknown check $check for -$key" }
        }
    }
    return $opts
}

# sic::distance A B -> the edit distance (Levenshtein) of two strings: the fewest
# insertions, deletions and substitutions of one character that turn A into B.
proc sic::distance {a b} {
    set n [string length $b]
    set row {}
    for {set j 0} {$j <= $n} {incr j} { lappend row $j }
    set i 0
    foreach ca [split $a ""] {
        incr i
        set next [list $i]
        set j 0
        foreach cb [split $b ""] {
            incr j
            set sub [expr {[lindex $row [expr {$j - 1}]] + ($ca ne $cb)}]
            set del [expr {[lindex $row $j] + 1}]
            set ins [expr {[lindex $next end] + 1}]
            lappend next [expr {min($sub, $del, $ins)}]
        }
        set row $next
    }
    return [lindex $row end]
}

# sic::nearest KEY NAMES -> the names (in the order of NAMES) at the least edit distance
# from KEY, case ignored, when that distance is at most half the name's length (rounded
# down): -nff and -NF find nf, -dummy finds dummies, -foo finds nothing. {} when none.
proc sic::nearest {key names} {
    set best {}
    set least -1
    foreach n $names {
        set d [sic::distance [string tolower $key] [string tolower $n]]
        if {$d > [string length $n] / 2} continue
        if {$least < 0 || $d < $least} {
            set least $d
            set best [list $n]
        } elseif {$d == $least} {
            lappend best $n
        }
    }
    return $best
}

# sic::command CMD -synopsis TEXT -draws TEXT -pins TEXT ?-spec ROWS?: registers CMD.
# -synopsis: how it is called; -draws: one line of what it draws or gives; -pins: its
# pins in order ({} for a command that draws no cell); -spec: its option rows.
proc sic::command {cmd args} {
    variable commands
    set o [sic::options sic::command {
        {synopsis {} required}
        {draws {} required}
        {pins {} any}
        {spec {} any}
    } $args]
    foreach row [dict get $o spec] {
        if {[llength $row] < 4} {
            error "sic::command: $cmd: option row [list $row] has no meaning"
        }
    }
    dict set commands $cmd $o
}

# sic::spec CMD -> the option rows of a registered command.
proc sic::spec {cmd} {
    variable commands
    if {![dict exists $commands $cmd]} {
        error "sic::spec: no command $cmd (commands: [join [dict keys $commands] {, }])"
    }
    return [dict get $commands $cmd spec]
}

# sic::wrap TEXT WIDTH -> TEXT broken into lines of at most WIDTH characters at spaces
# (a longer word stands alone on its line).
proc sic::wrap {text width} {
    set lines {}
    set line ""
    foreach w [split $text " "] {
        if {$w eq ""} continue
        if {$line eq ""} {
            set line $w
        } elseif {[string length "$line $w"] <= $width} {
            append line " $w"
        } else {
            lappend lines $line
            set line $w
        }
    }
    lappend lines $line
    return $lines
}

# sic::usage CMD -> the text that `CMD -help` prints: the synopsis, what the command
# draws, its pins, and the option table (option, default, meaning) of sic::spec CMD.
# The default column shows "required", the row's shown default, or its default.
proc sic::usage {cmd} {
    variable commands
    set c [dict get $commands $cmd]
    set out "[dict get $c synopsis]\n  [dict get $c draws]\n"
    if {[dict get $c pins] ne ""} { append out "  pins, in order: [dict get $c pins]\n" }
    set rows [list [list option default meaning]]
    foreach row [dict get $c spec] {
        lassign $row name default check meaning shown
        if {$check eq "required"} {
            set d required
        } elseif {[llength $row] >= 5} {
            set d $shown
        } else {
            set d [list $default]
        }
        lappend rows [list -$name $d $meaning]
    }
    if {[llength $rows] == 1} { return "$out  no options\n" }
    # the default column at most 28 characters wide, the meaning wrapped to 100
    set w0 [tcl::mathfunc::max {*}[lmap r $rows {string length [lindex $r 0]}]]
    set w1 [tcl::mathfunc::min 28 [tcl::mathfunc::max {*}[lmap r $rows {string length [lindex $r 1]}]]]
    set w2 [expr {max(30, 100 - $w0 - $w1 - 6)}]
    foreach r $rows {
        lassign $r name d meaning
        set dl [sic::wrap $d $w1]
        set ml [sic::wrap $meaning $w2]
        for {set i 0} {$i < max([llength $dl], [llength $ml])} {incr i} {
            set line [format "  %-*s  %-*s  %s" $w0 [expr {$i ? "" : $name}] $w1 [lindex $dl $i] [lindex $ml $i]]
            append out "[string trimright $line]\n"
        }
    }
    return $out
}

# sic::helpcall CMD ARGS: true when ARGS is `-help` alone; it then prints sic::usage CMD.
# Each command calls it first and returns at once when it is true.
proc sic::helpcall {cmd arglist} {
    if {$arglist ne "-help"} { return 0 }
    puts -nonewline [sic::usage $cmd]
    return 1
}

# sic::help ?CMD?: prints each command with what it draws and its pins, and how to print
# a command's option table; with CMD (sic::pair or pair), that command's table.
proc sic::help {args} {
    variable commands
    if {[llength $args] > 1} { error "sic::help: usage: sic::help ?COMMAND?" }
    if {[llength $args] == 1} {
        set short [regsub {^sic::} [lindex $args 0] ""]
        set cmd sic::$short
        if {![dict exists $commands $cmd]} {
            set names [lmap c [dict keys $commands] {regsub {^sic::} $c ""}]
            set near [lmap n [sic::nearest $short $names] {set n sic::$n}]
            error "sic::help: no command [lindex $args 0][expr {[llength $near] ? "; did you mean [join $near { or }]?" : ""}] (commands: [join [dict keys $commands] {, }])"
        }
        puts -nonewline [sic::usage $cmd]
        return
    }
    set out "sicmatch $sic::version: matched layout primitives for SKY130\n"
    # the primitives first, then the placing commands in the order they were registered
    set first {sic::pair sic::mirror sic::resarray sic::caparray sic::pnparray sic::guardring}
    set order [concat [lmap c $first {expr {[dict exists $commands $c] ? $c : [continue]}}] \
        [lmap c [dict keys $commands] {expr {$c in $first ? [continue] : $c}}]]
    foreach cmd $order {
        set c [dict get $commands $cmd]
        append out "  [dict get $c synopsis]\n      [dict get $c draws]\n"
        if {[dict get $c pins] ne ""} { append out "      pins, in order: [dict get $c pins]\n" }
    }
    append out "A command's option table (option, default, meaning): sic::COMMAND -help,\n"
    append out "for example sic::pair -help. In Magic each primitive writes NAME.mag, NAME.sym\n"
    append out "and NAME.spice into \[sic::outdir\]; in tclsh NAME.sym and NAME.spice only.\n"
    puts -nonewline $out
}
