# octim_sc18__fill_8: filler, 8 sites (rails and wells only)
octim::sc::fillcell octim_sc18__fill_8 8
