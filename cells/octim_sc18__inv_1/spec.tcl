# octim_sc18__inv_1: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {Y = !A} lib_function {!A} kind inv drive 1 load_ff [expr {5 * 1}] \
    inputs {A} outputs {Y} test transient
