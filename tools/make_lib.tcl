# Draws every parameter point of lib/points.tcl, then every example parent cell
# (examples/*/layout.tcl), into the folder given as SIC_OUTDIR.
# Run by `make lib`: magic -dnull -noconsole -rcfile $(MAGICRC) tools/make_lib.tcl
lappend auto_path [file join [pwd] lib]
package require sicmatch
sic::outdir $::env(SIC_OUTDIR)
foreach script [concat [list [file join [pwd] lib/points.tcl]] \
        [lsort [glob -nocomplain [file join [pwd] examples/*/layout.tcl]]]] {
    if {[catch {source $script} err]} {
        puts stderr "make_lib: [file tail [file dirname $script]]/[file tail $script]: $err"
        exit 1
    }
}
puts "make_lib: drew [llength [glob -directory $::env(SIC_OUTDIR) *.mag]] cells"
exit 0
