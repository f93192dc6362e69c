# octim_sc18__nand2_1: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {Y = !(A & B)} lib_function {!(A&B)} kind logic drive 1 load_ff [expr {5 * 1}] \
    inputs {A B} outputs {Y} test transient
