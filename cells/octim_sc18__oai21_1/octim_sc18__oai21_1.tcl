# octim_sc18__oai21_1: OR-AND-invert 2-1, drive 1; sizes and nets from its schematic
octim::lg::gate octim_sc18__oai21_1 [file join [file dirname [info script]] octim_sc18__oai21_1.sch] {{n {MN3 MN1 MN2} p {MP3 MP1 MP2} out Y}}
