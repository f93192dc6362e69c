# octim_sc18__fill_4: filler, 4 sites (rails and wells only)
octim::sc::fillcell octim_sc18__fill_4 4
