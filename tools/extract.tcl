# Extracts each cell into CELL.ext for the centroid check (tools/centroid.py):
#   magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract.tcl -libdir DIR -extdir DIR CELL ...
# A cell fails on an extraction error or no CELL.ext; its warnings are counted. Magic exits 0
# after a script's error: every error here ends in exit 1 (driver: tools/magic_batch.tcl).
if {[catch {
    source [file join [file dirname [info script]] magic_batch.tcl]
    magic_batch::main -tool extract -dir extdir -each {{cell extdir} {
        file delete -force [set ext [file join $extdir $cell.ext]]
        extract path $extdir
        set said [magic_batch::run -script {extract all}]
        if {[regexp {(\d+) errors?} $said -> n] && $n > 0} { error "Magic reported $n extraction errors" }
        if {![file isfile $ext] || [file size $ext] == 0} { error "extraction wrote no $ext" }
        set n [expr {[regexp {Total of (\d+) warnings?} $said -> n] ? $n : 0}]
        return [list "$cell -> $ext ($n warnings)"]
    }}
} err]} { puts stderr "extract: FAIL $err"; exit 1 }
