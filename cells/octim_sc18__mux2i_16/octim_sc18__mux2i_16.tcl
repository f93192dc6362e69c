# octim_sc18__mux2i_16: inverting clocked-inverter mux2, drive 16 (minimum core, inverter taper to the drive); sizes from its schematic
octim::sc::mux2i octim_sc18__mux2i_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux2i_16.sch]]
