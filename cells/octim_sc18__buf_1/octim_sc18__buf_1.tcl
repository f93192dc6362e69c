# octim_sc18__buf_1: data buffer, drive 1; sizes and nets from its schematic
octim::sc::clkbuf octim_sc18__buf_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__buf_1.sch]]
