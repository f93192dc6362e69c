# octim_sc18__nand2_2

Function: `Y = !(A & B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nand2_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.305 | A 4.11, B 4.25 | 105 | 77 | 87 | 58 | 36.2 | -18.2 |
| ss_100C_1v60 | 1.496 | A 4.03, B 4.17 | 124 | 110 | 105 | 80 | 29.3 | -14.3 |
| ff_n40C_1v95 | 0.082 | A 4.18, B 4.32 | 94 | 58 | 80 | 48 | 41.9 | -21.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
