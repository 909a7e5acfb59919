# Extracts each cell into CELL.ext for the centroid check (tools/centroid.py):
#   magic -dnull -noconsole -rcfile $(MAGICRC) tools/extract.tcl -libdir DIR -extdir DIR CELL ...
# A cell fails on an extraction error or no CELL.ext; its warnings are counted. Magic exits 0
# after a script's error: every error here ends in exit 1 (driver: tools/magic_batch.tcl).
if {[catch {
    source [file join [file dirname [info script]] magic_batch.tcl]
    magic_batch::main -tool extract -dir extdir -each {{cell extdir} {
        magic_batch::extract_cell -cell $cell -extdir $extdir
    }}
} err]} { puts stderr "extract: FAIL $err"; exit 1 }
