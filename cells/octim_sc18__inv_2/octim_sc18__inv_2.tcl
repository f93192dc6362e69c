# octim_sc18__inv_2: inverter, drive 2; sizes and nets from its schematic
octim::sc::clkinv octim_sc18__inv_2 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__inv_2.sch]]
