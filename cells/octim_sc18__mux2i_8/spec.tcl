# octim_sc18__mux2i_8: what it is and the test it gets
dict create function {Y = !(S ? A1 : A0)} lib_function {!((A0&!S) | (A1&S))} kind mux2i drive 8 load_ff [expr {5 * 8}] \
    inputs {S A1 A0} outputs {Y} test transient
