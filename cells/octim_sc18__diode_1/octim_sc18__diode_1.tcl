# octim_sc18__diode_1: antenna diode (n+ in the p-well on DIODE), two sites; size from its schematic
octim::ph::diode octim_sc18__diode_1 2 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__diode_1.sch]]
