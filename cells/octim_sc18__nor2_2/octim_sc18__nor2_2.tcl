# octim_sc18__nor2_2: 2-input NOR, drive 2; sizes and nets from its schematic
octim::lg::gate octim_sc18__nor2_2 [file join [file dirname [info script]] octim_sc18__nor2_2.sch] {{n {MN1 MN2} p {MP1 MP2} out Y}}
