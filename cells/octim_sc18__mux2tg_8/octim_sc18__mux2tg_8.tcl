# octim_sc18__mux2tg_8: transmission-gate mux2, drive 8; sizes from its schematic
octim::sc::mux2tg octim_sc18__mux2tg_8 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux2tg_8.sch]]
