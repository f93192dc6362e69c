# octim_sc18__tap_1: what it is and the test it gets
dict create function {} kind tap inputs {} outputs {} test nodevices
