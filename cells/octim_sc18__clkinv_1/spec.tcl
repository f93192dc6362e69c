# octim_sc18__clkinv_1: what it is and the test it gets
dict create function {Y = !A} lib_function {!A} kind clkinv drive 1 load_ff [expr {5 * 1}] \
    inputs {A} outputs {Y} test transient
