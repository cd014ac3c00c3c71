# xschemrc            library paths for the bbpll leaf cells
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set spiceprefix 0
set undo_type memory
