# octim_sc18__icg_4: sequential cell from its schematic (octim::seq placer/router, pcells/sc_seq.tcl); plan:
# u = n over p device, d = two such sharing a diffusion column, s = inverter stage
octim::seq::cell octim_sc18__icg_4 [octim::seq::sch_devices [file join [file dirname [info script]] octim_sc18__icg_4.sch]] \
    {{d MN1 MP1 MN2 MP2} {u MN3 MP3} {u MN5 MP5} {d MN6 MP6 MN7 MP7} {d MN8 MP8 MN9 MP9} {s MN10 MP10}} \
    {CLK in GATE in GCLK out}
