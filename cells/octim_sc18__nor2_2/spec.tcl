# octim_sc18__nor2_2: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {Y = !(A | B)} lib_function {!(A|B)} kind logic drive 2 load_ff [expr {5 * 2}] \
    inputs {A B} outputs {Y} test transient
