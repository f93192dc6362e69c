# octim_sc18__nand2_1

Function: `Y = !(A & B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nand2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.189 | A 2.19, B 2.28 | 104 | 81 | 87 | 63 | 18.7 | -9.1 |
| ss_100C_1v60 | 1.117 | A 2.15, B 2.24 | 125 | 119 | 107 | 91 | 15.2 | -7.1 |
| ff_n40C_1v95 | 0.036 | A 2.23, B 2.32 | 92 | 58 | 78 | 49 | 21.6 | -10.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
