# octim_sc18__clkinv_4: clock inverter, drive 4; sizes from its schematic
octim::sc::clkinv octim_sc18__clkinv_4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkinv_4.sch]]
