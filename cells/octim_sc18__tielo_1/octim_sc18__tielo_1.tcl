# octim_sc18__tielo_1: tie-lo cell (cross-coupled, output through a transistor)
octim::sc::tie octim_sc18__tielo_1 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__tielo_1.sch]] lo
