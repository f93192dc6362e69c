# octim_sc18__buf_2: data buffer, drive 2; sizes and nets from its schematic
octim::sc::clkbuf octim_sc18__buf_2 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__buf_2.sch]]
