# octim_sc18__clkbuf_8: clock buffer, drive 8; sizes from its schematic
octim::sc::clkbuf octim_sc18__clkbuf_8 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkbuf_8.sch]]
