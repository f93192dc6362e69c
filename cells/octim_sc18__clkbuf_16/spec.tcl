# octim_sc18__clkbuf_16: what it is and the test it gets
dict create function {X = A} lib_function {A} kind clkbuf drive 16 load_ff [expr {5 * 16}] \
    inputs {A} outputs {X} test transient
