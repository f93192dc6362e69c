# octim_sc18__clkbuf_1: clock buffer, drive 1; sizes from its schematic
octim::sc::clkbuf octim_sc18__clkbuf_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkbuf_1.sch]]
