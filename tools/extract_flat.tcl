# Extracts each cell flattened into CELL_flat.ext for the gradient model (tools/gradient.py):
#   magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract_flat.tcl -libdir DIR -extdir DIR CELL ...
# Each cell is flattened in memory (`flatten CELL_flat`: every device of every subcell in the
# cell's own coordinates, subcell labels kept as INSTANCE.LABEL) and that flat cell extracted;
# nothing is written back to DIR. A cell fails on an extraction error or no CELL_flat.ext; its
# warnings are counted. Magic exits 0 after a script's error: every error here ends in exit 1
# (driver: tools/magic_batch.tcl).
if {[catch {
    source [file join [file dirname [info script]] magic_batch.tcl]
    magic_batch::main -tool extract_flat -dir extdir -each {{cell extdir} {
        set flat ${cell}_flat
        file delete -force [set ext [file join $extdir $flat.ext]]
        magic_batch::run -script [list flatten $flat]
        magic_batch::run -script [list load $flat]
        select top cell
        extract path $extdir
        set said [magic_batch::run -script {extract all}]
        if {[regexp {(\d+) errors?} $said -> n] && $n > 0} { error "Magic reported $n extraction errors" }
        if {![file isfile $ext] || [file size $ext] == 0} { error "extraction wrote no $ext" }
        set n [expr {[regexp {Total of (\d+) warnings?} $said -> n] ? $n : 0}]
        return [list "$cell -> $ext ($n warnings)"]
    }}
} err]} { puts stderr "extract_flat: FAIL $err"; exit 1 }
