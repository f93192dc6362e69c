# octim_sc18__clkbuf_1: what it is and the test it gets
dict create function {X = A} lib_function {A} kind clkbuf drive 1 load_ff [expr {5 * 1}] \
    inputs {A} outputs {X} test transient
