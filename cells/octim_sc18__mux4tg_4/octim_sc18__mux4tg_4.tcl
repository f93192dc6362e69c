# octim_sc18__mux4tg_4: transmission-gate mux4 (two levels), drive 4; sizes from its schematic
octim::sc::mux4tg octim_sc18__mux4tg_4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux4tg_4.sch]]
