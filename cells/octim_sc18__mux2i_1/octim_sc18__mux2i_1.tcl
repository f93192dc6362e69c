# octim_sc18__mux2i_1: inverting clocked-inverter mux2, drive 1 (two clocked inverters onto Y); sizes from its schematic
octim::sc::mux2i octim_sc18__mux2i_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux2i_1.sch]]
