# octim_sc18__nand2_1: 2-input NAND, drive 1; sizes and nets from its schematic
octim::lg::gate octim_sc18__nand2_1 [file join [file dirname [info script]] octim_sc18__nand2_1.sch] {{n {MN1 MN2} p {MP1 MP2} out Y}}
