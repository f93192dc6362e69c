# octim_sc18__buf_4: data buffer, drive 4; sizes and nets from its schematic
octim::sc::clkbuf octim_sc18__buf_4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__buf_4.sch]]
