# sky130_fd_sc_hd__clkbuf_4 (the kit's cell, extracted in build/kit by char/kit_extract.tcl): what our
# characteriser needs to run on it for the comparison with the kit's Liberty (char/vs_kit.tcl).
# Pins and function as in sky130_fd_sc_hd__tt_025C_1v80.lib; drive only sizes the first probe load.
dict create lib_function {A} kind kit drive 4 inputs {A} outputs {X}
