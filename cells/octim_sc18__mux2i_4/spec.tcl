# octim_sc18__mux2i_4: what it is and the test it gets
dict create function {Y = !(S ? A1 : A0)} lib_function {!((A0&!S) | (A1&S))} kind mux2i drive 4 load_ff [expr {5 * 4}] \
    inputs {S A1 A0} outputs {Y} test transient
