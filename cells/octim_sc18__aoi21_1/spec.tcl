# octim_sc18__aoi21_1: what it is and the test it gets (a data cell: no clock attributes in the Liberty)
dict create function {Y = !((A1 & A2) | B1)} lib_function {!((A1&A2)|B1)} kind logic drive 1 load_ff [expr {5 * 1}] \
    inputs {A1 A2 B1} outputs {Y} test transient
