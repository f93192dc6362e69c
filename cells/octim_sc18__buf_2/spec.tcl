# octim_sc18__buf_2: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {X = A} lib_function {A} kind buf drive 2 load_ff [expr {5 * 2}] \
    inputs {A} outputs {X} test transient
