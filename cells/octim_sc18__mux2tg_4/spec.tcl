# octim_sc18__mux2tg_4: what it is and the test it gets
dict create function {X = S ? A1 : A0} lib_function {(A0&!S) | (A1&S)} kind mux2tg drive 4 load_ff 20 \
    inputs {S A1 A0} outputs {X} test transient
