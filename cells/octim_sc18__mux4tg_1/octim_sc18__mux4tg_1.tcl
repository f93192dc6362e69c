# octim_sc18__mux4tg_1: transmission-gate mux4 (two levels), drive 1; sizes from its schematic
octim::sc::mux4tg octim_sc18__mux4tg_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux4tg_1.sch]]
