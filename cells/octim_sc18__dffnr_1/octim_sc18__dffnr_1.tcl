# octim_sc18__dffnr_1: sequential cell from its schematic (octim::seq placer/router, pcells/sc_seq.tcl); plan:
# u = n over p device, d = two such sharing a diffusion column, s = inverter stage
octim::seq::cell octim_sc18__dffnr_1 [octim::seq::sch_devices [file join [file dirname [info script]] octim_sc18__dffnr_1.sch]] \
    {{d MN1 MP1 MN2 MP2} {d MN3 MP3 MN4 MP4} {u MN5 MP5} {u MN6 MP6} {d MN7 MP7 MN8 MP8} {u MN9 MP9} {d MN10 MP10 MN11 MP11} {u MN12 MP12} {u MN13 MP13}} \
    {CLK_N in D in RESET_B in Q out}
