# octim_sc18__clkinv_16: what it is and the test it gets
dict create function {Y = !A} lib_function {!A} kind clkinv drive 16 load_ff [expr {5 * 16}] \
    inputs {A} outputs {Y} test transient
