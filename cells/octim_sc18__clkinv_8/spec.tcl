# octim_sc18__clkinv_8: what it is and the test it gets
dict create function {Y = !A} lib_function {!A} kind clkinv drive 8 load_ff [expr {5 * 8}] \
    inputs {A} outputs {Y} test transient
