# octim_sc18__mux2gdi_16: GDI mux2 with swing restoration, drive 16; sizes from its schematic
octim::sc::mux2gdi octim_sc18__mux2gdi_16 [octim::sc::sch_devices [file join [file dirname [info script]] octim_sc18__mux2gdi_16.sch]]
