# octim_sc18__decap_8: decoupling cell, 8 sites; sizes from its schematic
octim::ph::decap octim_sc18__decap_8 8 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__decap_8.sch]]
