# octim_sc18__inv_4: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {Y = !A} lib_function {!A} kind inv drive 4 load_ff [expr {5 * 4}] \
    inputs {A} outputs {Y} test transient
