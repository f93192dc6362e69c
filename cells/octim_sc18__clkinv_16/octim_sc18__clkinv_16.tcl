# octim_sc18__clkinv_16: clock inverter, drive 16; sizes from its schematic
octim::sc::clkinv octim_sc18__clkinv_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkinv_16.sch]]
