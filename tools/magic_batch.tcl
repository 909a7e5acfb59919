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

# magic_batch::extract_cell -cell CELL -extdir DIR ?-name NAME?: extracts the loaded cell CELL
# into DIR/CELL.ext; an error on Magic's extraction errors or no file; returns the line
# "NAME -> FILE (N warnings)" (NAME defaults to CELL). Used by tools/extract.tcl and
# tools/extract_flat.tcl.
proc magic_batch::extract_cell {args} {
    set o [sic::options magic_batch::extract_cell {{cell {} required} {extdir {} required} {name {} any}} $args]
    dict with o {}
    if {$name eq ""} { set name $cell }
    file delete -force [set ext [file join $extdir $cell.ext]]
    extract path $extdir
    set said [magic_batch::run -script {extract all}]
    if {[regexp {(\d+) errors?} $said -> n] && $n > 0} { error "Magic reported $n extraction errors" }
    if {![file isfile $ext] || [file size $ext] == 0} { error "extraction wrote no $ext" }
    set n [expr {[regexp {Total of (\d+) warnings?} $said -> n] ? $n : 0}]
    return [list "$name -> $ext ($n warnings)"]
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
