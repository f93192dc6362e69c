# octim_sc18__mux4tg_16: transmission-gate mux4 (two levels), drive 16; sizes from its schematic
octim::sc::mux4tg octim_sc18__mux4tg_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux4tg_16.sch]]
