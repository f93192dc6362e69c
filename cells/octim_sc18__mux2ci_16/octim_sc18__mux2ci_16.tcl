# octim_sc18__mux2ci_16: clocked-inverter (tri-state) mux2, drive 16; sizes from its schematic
octim::sc::mux2ci octim_sc18__mux2ci_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux2ci_16.sch]]
