# Driver of tools/extract.tcl and tools/gds.tcl: magic_batch::main -tool NAME -dir OPT -each
# LAMBDA reads `-libdir DIR -OPT DIR CELL ...` after tools/NAME.tcl, loads each DIR/CELL.mag,
# applies LAMBDA to CELL and the -OPT folder and prints "NAME: LINE" for each line it returns.
# Exit 0: every cell done; 1: a cell failed (no CELL.mag, a cell or subcell file Magic cannot
# read, LAMBDA's error); 2: a usage error. What Magic prints (its warnings) stays in the log.
source [file join [file dirname [info script]] .. lib options.tcl]
crashbackups stop
drc off

# magic_batch::tap copies what Magic prints into magic_batch::said and passes it on.
namespace eval magic_batch::tap {
    proc initialize {h mode} { return {initialize finalize write} }
    proc finalize {h} {}
    proc write {h data} { append ::magic_batch::said $data; return $data }
    namespace export *
    namespace ensemble create
}

# magic_batch::run -script SCRIPT: runs SCRIPT at global level; returns what Magic printed.
proc magic_batch::run {args} {
    set o [sic::options magic_batch::run {{script {} required}} $args]
    variable said ""
    foreach ch {stdout stderr} { flush $ch; chan push $ch magic_batch::tap }
    set rc [catch {uplevel #0 [dict get $o script]} res opts]
    foreach ch {stdout stderr} { flush $ch; chan pop $ch }
    if {$rc} { return -options $opts $res }
    return $said
}

proc magic_batch::main {args} {
    set o [sic::options magic_batch::main {{tool {} required} {dir {} required} {each {} required}} $args]
    dict with o {}
    set words [lrange $::argv [lsearch -glob $::argv *$tool.tcl]+1 end]
    for {set opts {}} {[string match -* [lindex $words 0]]} {set words [lrange $words 2 end]} {
        lappend opts {*}[lrange $words 0 1]
    }
    set bad [catch {sic::options tools/$tool.tcl [list {libdir {} required} [list $dir {} required]] $opts} c]
    if {$bad || ![llength $words]} {
        puts stderr "$tool: usage: [expr {$bad ? $c : {no cell named}}]: FAIL"
        exit 2
    }
    file mkdir [set outdir [file normalize [dict get $c $dir]]]
    addpath [set libdir [file normalize [dict get $c libdir]]]
    set failed 0
    foreach cell $words {
        set mag [file join $libdir $cell.mag]
        if {[catch {
            if {![file isfile $mag]} { error "no such cell: $mag does not exist" }
            set said [magic_batch::run -script [list load [file rootname $mag] -silent]]
            if {[regexp -line {^.*(couldn't be read|format error).*$} $said why]} { error $why }
            select top cell
            feedback clear
            apply $each $cell $outdir
        } res]} { puts stderr "$tool: FAIL $cell: $res"; incr failed; continue }
        foreach line $res { puts "$tool: $line" }
    }
    if {$failed} { puts stderr "$tool: FAIL $failed of [llength $words] cells"; exit 1 }
    puts "$tool: [llength $words] cells into $outdir"
    exit 0
}
