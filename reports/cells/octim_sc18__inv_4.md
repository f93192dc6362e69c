# octim_sc18__inv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__inv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.609 | A 7.68 | 88 | 64 | 73 | 46 | 53.3 | -38.6 |
| ss_100C_1v60 | 2.982 | A 7.55 | 103 | 86 | 87 | 57 | 42.8 | -30.5 |
| ff_n40C_1v95 | 0.165 | A 7.80 | 78 | 49 | 68 | 41 | 62.4 | -45.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
