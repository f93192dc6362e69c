# octim_sc18__xnor2_1: 2-input XNOR (NAND2 into OAI21), drive 1; sizes and nets from its schematic
octim::lg::gate octim_sc18__xnor2_1 [file join [file dirname [info script]] octim_sc18__xnor2_1.sch] {{n {MN1 MN2} p {MP1 MP2} out m} {n {MN5 MN3 MN4} p {MP5 MP3 MP4} out Y}}
