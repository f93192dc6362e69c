# octim_sc18__tielo_1: what it is and the test it gets
dict create function {LO = 1'b0} lib_function {0} kind tie drive 1 \
    inputs {} outputs {LO} test dc dc_load_ua 10 dc_tol_mv 50
