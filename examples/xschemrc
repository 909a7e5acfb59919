# xschemrc of the examples: the kit's set-up, then the library's committed symbols
# (symbols/); the top level of each schematic is netlisted as a .subckt, for LVS.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]/symbols
set top_is_subckt 1
