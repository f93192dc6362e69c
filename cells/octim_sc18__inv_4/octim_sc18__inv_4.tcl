# octim_sc18__inv_4: inverter, drive 4; sizes and nets from its schematic
octim::sc::clkinv octim_sc18__inv_4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__inv_4.sch]]
