# Draws the parameter points of one block (blocks/NAME/points.tcl, given as SIC_POINTS)
# into the folder given as SIC_OUTDIR; then, when the block's folder holds layout.tcl, the
# block's layout (placement and routing of the drawn cells) into the same folder.
# Run by `make block B=NAME`: magic -dnull -noconsole -rcfile $(MAGICRC) tools/make_block.tcl
lappend auto_path [file join [pwd] lib]
package require sicmatch
foreach var {SIC_POINTS SIC_OUTDIR} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts stderr "make_block: $var is not set"
        exit 1
    }
}
set points $::env(SIC_POINTS)
if {![file isfile $points]} {
    puts stderr "make_block: $points: no such file"
    exit 1
}
sic::outdir $::env(SIC_OUTDIR)
if {[catch {uplevel #0 [list source $points]} err]} {
    puts stderr "make_block: $points: $err"
    exit 1
}
set layout [file join [file dirname $points] layout.tcl]
if {[file isfile $layout]} {
    if {[catch {uplevel #0 [list source $layout]} err]} {
        puts stderr "make_block: $layout: $err"
        exit 1
    }
    puts "make_block: ran $layout"
}
set cells [glob -nocomplain -directory $::env(SIC_OUTDIR) *.mag]
if {[llength $cells] == 0} {
    puts stderr "make_block: $points drew no cell"
    exit 1
}
puts "make_block: drew [llength $cells] cells from $points"
exit 0
