# xschemrc of the irs_amp block: the kit's set-up; the block's sizes (sizes.tcl: the
# schematics' tcleval(...) attributes read irs::size); then the symbols of the block's
# primitives (blocks/irs_amp/symbols, drawn by blocks/irs_amp/points.tcl), the block's
# own symbols (blocks/irs_amp) and the library's (symbols/). The top level of each
# schematic is netlisted as a .subckt, for LVS.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set irs_block_dir [file dirname [file normalize [info script]]]
source [file join $irs_block_dir sizes.tcl]
append XSCHEM_LIBRARY_PATH :[file join $irs_block_dir symbols]
append XSCHEM_LIBRARY_PATH :$irs_block_dir
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname $irs_block_dir]] symbols]
set top_is_subckt 1
