# octim_sc18__tiehi_1: tie-hi cell (cross-coupled, output through a transistor)
octim::sc::tie octim_sc18__tiehi_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__tiehi_1.sch]] hi
