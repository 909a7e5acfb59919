# xschemrc of the benches: the kit's set-up, then the library's committed symbols
# (symbols/), the block irs_amp's folders (blocks/irs_amp/: irs_amp.sym and its
# schematics; blocks/irs_amp/symbols/: the block's primitives), and last the provisional
# stand-in symbol of irs_amp (benches/provisional/), which the block's own symbol shadows.
set sicmatch_root [file dirname [file dirname [file normalize [info script]]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$sicmatch_root/symbols
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp
append XSCHEM_LIBRARY_PATH :$sicmatch_root/blocks/irs_amp/symbols
append XSCHEM_LIBRARY_PATH :$sicmatch_root/benches/provisional
set netlist_dir $sicmatch_root/build/benches
