# xschemrc of the benches: the kit's set-up, then the library's committed symbols
# (symbols/), the block irs_amp's folders (blocks/irs_amp/: irs_amp.sym and its
# schematics; blocks/irs_amp/symbols/: the block's primitives), and the block's sizes
# (blocks/irs_amp/sizes.tcl), which its schematics' kit devices read.
set sicmatch_root [file dirname [file dirname [file normalize [info script]]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$sicmatch_root/symbols
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp/symbols
set netlist_dir $sicmatch_root/build/benches
source $sicmatch_root/blocks/irs_amp/sizes.tcl
