# octim_sc18__fill_2: what it is and the test it gets
dict create function {} kind fill sites 2 inputs {} outputs {} test nodevices
