# octim_sc18__clkinv_8: clock inverter, drive 8; sizes from its schematic
octim::sc::clkinv octim_sc18__clkinv_8 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkinv_8.sch]]
