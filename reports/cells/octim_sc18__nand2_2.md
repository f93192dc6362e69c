# octim_sc18__nand2_2

Function: `Y = !(A & B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nand2_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.309 | A 4.12, B 4.26 | 96 | 71 | 74 | 52 | 20.0 | 0.0 |
| ss_100C_1v60 | 1.499 | A 4.04, B 4.18 | 114 | 102 | 90 | 72 | 16.6 | 0.0 |
| ff_n40C_1v95 | 0.087 | A 4.19, B 4.33 | 86 | 52 | 68 | 44 | 22.9 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
