# octim_sc18__mux2ci_1: what it is and the test it gets
dict create function {X = S ? A1 : A0} lib_function {(A0&!S) | (A1&S)} kind mux2ci drive 1 load_ff 5 \
    inputs {S A1 A0} outputs {X} test transient
