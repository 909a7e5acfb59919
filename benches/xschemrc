# xschemrc of the benches: the kit's set-up, then the library's committed symbols
# (symbols/), the block irs_amp's folders (blocks/irs_amp/: irs_amp.sym and its
# schematics; blocks/irs_amp/symbols/: the block's primitives), and the block's sizes
# (blocks/irs_amp/sizes.tcl), which its schematics' kit devices read; the same for the
# block trimdac (blocks/trimdac/: trimdac.sym and its schematic; blocks/trimdac/symbols/:
# its unit array; blocks/trimdac/sizes.tcl, which also gives the dnl bench its ibias).
set sicmatch_root [file dirname [file dirname [file normalize [info script]]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$sicmatch_root/symbols
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp/symbols
set netlist_dir $sicmatch_root/build/benches
source $sicmatch_root/blocks/irs_amp/sizes.tcl
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/trimdac
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/trimdac/symbols
source $sicmatch_root/blocks/trimdac/sizes.tcl
