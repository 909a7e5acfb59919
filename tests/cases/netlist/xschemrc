# xschemrc of the netlist cases: the kit's set-up, this folder (ghost.sym) and the
# library's committed symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set here [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$here:[file dirname [file dirname [file dirname $here]]]/symbols
