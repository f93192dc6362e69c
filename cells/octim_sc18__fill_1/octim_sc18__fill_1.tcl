# octim_sc18__fill_1: filler, 1 sites (rails and wells only)
octim::sc::fillcell octim_sc18__fill_1 1
