# octim_sc18__and2_1: 2-input AND (NAND2 and inverter), drive 1; sizes and nets from its schematic
octim::lg::gate octim_sc18__and2_1 [file join [file dirname [info script]] octim_sc18__and2_1.sch] {{n {MN1 MN2} p {MP1 MP2} out m} {n MN3 p MP3 out X}}
