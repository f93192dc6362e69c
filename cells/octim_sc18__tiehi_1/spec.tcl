# octim_sc18__tiehi_1: what it is and the test it gets
dict create function {HI = 1'b1} lib_function {1} kind tie drive 1 \
    inputs {} outputs {HI} test dc dc_load_ua 10 dc_tol_mv 50
