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
        magic_batch::run -script [list flatten ${cell}_flat]
        magic_batch::run -script [list load ${cell}_flat]
        select top cell
        magic_batch::extract_cell -cell ${cell}_flat -extdir $extdir -name $cell
    }}
} err]} { puts stderr "extract_flat: FAIL $err"; exit 1 }
