# octim_sc18__buf_8: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {X = A} lib_function {A} kind buf drive 8 load_ff [expr {5 * 8}] \
    inputs {A} outputs {X} test transient
