# octim_sc18__clkbuf_4: what it is and the test it gets
dict create function {X = A} lib_function {A} kind clkbuf drive 4 load_ff [expr {5 * 4}] \
    inputs {A} outputs {X} test transient
