# octim_sc18__clkbuf_16: clock buffer, drive 16; sizes from its schematic
octim::sc::clkbuf octim_sc18__clkbuf_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkbuf_16.sch]]
