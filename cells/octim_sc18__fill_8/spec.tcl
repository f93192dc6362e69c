# octim_sc18__fill_8: what it is and the test it gets
dict create function {} kind fill sites 8 inputs {} outputs {} test nodevices
