# sicmatch: matched layout primitives for SKY130 (Magic 8.3; planner and writers run in tclsh 8.6)
package ifneeded sicmatch 0.2 [list source [file join $dir sicmatch.tcl]]
