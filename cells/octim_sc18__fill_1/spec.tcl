# octim_sc18__fill_1: what it is and the test it gets
dict create function {} kind fill sites 1 inputs {} outputs {} test nodevices
