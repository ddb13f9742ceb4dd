# Project symbols first, then the stock devices for pins, labels and passives
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
