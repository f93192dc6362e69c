# octim_sc18__clkinv_1: clock inverter, drive 1; sizes from its schematic
octim::sc::clkinv octim_sc18__clkinv_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__clkinv_1.sch]]
