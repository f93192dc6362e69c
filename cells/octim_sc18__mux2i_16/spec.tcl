# octim_sc18__mux2i_16: what it is and the test it gets
dict create function {Y = !(S ? A1 : A0)} lib_function {!((A0&!S) | (A1&S))} kind mux2i drive 16 load_ff [expr {5 * 16}] \
    inputs {S A1 A0} outputs {Y} test transient
