# octim_sc18__mux4tg_16: what it is and the test it gets
dict create function {X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)} lib_function {(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)} kind mux4tg drive 16 load_ff 80 \
    inputs {S1 S0 A3 A2 A1 A0} outputs {X} test transient
