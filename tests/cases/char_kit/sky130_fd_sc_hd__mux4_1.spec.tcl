# sky130_fd_sc_hd__mux4_1 (the kit's cell, extracted in build/kit by char/kit_extract.tcl): what our
# characteriser needs to run on it for the comparison with the kit's Liberty (char/vs_kit.tcl).
# Pins and function as in sky130_fd_sc_hd__tt_025C_1v80.lib; drive only sizes the first probe load.
dict create lib_function {(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)} kind kit drive 1 inputs {A0 A1 A2 A3 S0 S1} outputs {X}
