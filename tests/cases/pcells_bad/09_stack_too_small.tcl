# via stack rectangle too small for an mcon
dict create call {octim::pc::viastack {0 0 0.2 0.2} li1 met1} param rect rule mcon.1
