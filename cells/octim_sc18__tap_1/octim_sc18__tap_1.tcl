# octim_sc18__tap_1: tap cell (nwell to VPWR, substrate to VGND)
octim::sc::tapcell octim_sc18__tap_1
