# octim_sc18__fill_4: what it is and the test it gets
dict create function {} kind fill sites 4 inputs {} outputs {} test nodevices
