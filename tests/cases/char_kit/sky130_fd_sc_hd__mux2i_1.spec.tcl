# sky130_fd_sc_hd__mux2i_1 (the kit's cell, extracted in build/kit by char/kit_extract.tcl): what our
# characteriser needs to run on it for the comparison with the kit's Liberty (char/vs_kit.tcl).
# Pins and function as in sky130_fd_sc_hd__tt_025C_1v80.lib; drive only sizes the first probe load.
dict create lib_function {(!A0&!S) | (!A1&S)} kind kit drive 1 inputs {A0 A1 S} outputs {Y}
