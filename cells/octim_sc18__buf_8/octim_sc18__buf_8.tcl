# octim_sc18__buf_8: data buffer, drive 8; sizes and nets from its schematic
octim::sc::clkbuf octim_sc18__buf_8 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__buf_8.sch]]
