# Writes each cell with its subcells into CELL.gds for the ring and shield check (tools/rings.py):
#   magic -dnull -noconsole -rcfile $(MAGICRC) tools/gds.tcl -libdir DIR -gdsdir DIR CELL ...
# A cell fails on no CELL.gds; its feedback entries are counted and named. Magic exits 0 after
# a script's error: every error here ends in exit 1 (driver: tools/magic_batch.tcl).
if {[catch {
    source [file join [file dirname [info script]] magic_batch.tcl]
    magic_batch::main -tool gds -dir gdsdir -each {{cell gdsdir} {
        file delete -force [set gds [file join $gdsdir $cell.gds]]
        gds write $gds
        if {![file isfile $gds] || [file size $gds] == 0} { error "gds write wrote no $gds" }
        set lines [list "$cell -> $gds ([feedback count] feedback entries)"]
        for {set i 1} {$i <= [feedback count]} {incr i} {
            regexp -line {^Feedback #\d+: (.*)$} [magic_batch::run -script [list feedback find $i]] -> why
            if {"$cell: feedback: $why" ni $lines} { lappend lines "$cell: feedback: $why" }
        }
        return $lines
    }}
} err]} { puts stderr "gds: FAIL $err"; exit 1 }
