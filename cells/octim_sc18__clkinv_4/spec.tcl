# octim_sc18__clkinv_4: what it is and the test it gets
dict create function {Y = !A} lib_function {!A} kind clkinv drive 4 load_ff [expr {5 * 4}] \
    inputs {A} outputs {Y} test transient
