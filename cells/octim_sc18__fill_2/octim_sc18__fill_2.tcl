# octim_sc18__fill_2: filler, 2 sites (rails and wells only)
octim::sc::fillcell octim_sc18__fill_2 2
