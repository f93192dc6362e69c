# octim_sc18__decap_4: decoupling cell, 4 sites; sizes from its schematic
octim::ph::decap octim_sc18__decap_4 4 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__decap_4.sch]]
