# xschemrc of the trimdac block: the kit's set-up; the block's sizes (sizes.tcl: the
# schematic's tcleval(...) attributes read trimdac::size); then the symbol of the block's
# unit array (blocks/trimdac/symbols, drawn by blocks/trimdac/points.tcl), the block's own
# symbol (blocks/trimdac) and the library's (symbols/). The top level of the schematic is
# netlisted as a .subckt, for LVS.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set trimdac_block_dir [file dirname [file normalize [info script]]]
source [file join $trimdac_block_dir sizes.tcl]
append XSCHEM_LIBRARY_PATH :[file join $trimdac_block_dir symbols]
append XSCHEM_LIBRARY_PATH :$trimdac_block_dir
append XSCHEM_LIBRARY_PATH :[file join [file dirname [file dirname $trimdac_block_dir]] symbols]
set top_is_subckt 1
