# octim_sc18__buf_2: data buffer, drive 2 (two inverter stages of the logic generator); sizes and nets from its schematic
octim::lg::gate octim_sc18__buf_2 [file join [file dirname [info script]] octim_sc18__buf_2.sch] {{n MN1 p MP1 out n1} {n MN2 p MP2 out X}}
