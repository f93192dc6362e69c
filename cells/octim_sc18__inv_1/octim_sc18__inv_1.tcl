# octim_sc18__inv_1: inverter, drive 1; sizes and nets from its schematic
octim::sc::clkinv octim_sc18__inv_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__inv_1.sch]]
