# octim_sc18__clkbuf_8: what it is and the test it gets
dict create function {X = A} lib_function {A} kind clkbuf drive 8 load_ff [expr {5 * 8}] \
    inputs {A} outputs {X} test transient
