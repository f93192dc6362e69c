# octim_sc18__clkbuf_4: clock buffer, drive 4; sizes from its schematic
octim::sc::clkbuf octim_sc18__clkbuf_4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkbuf_4.sch]]
