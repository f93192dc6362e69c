# octim_sc18__xor2_1

Function: `X = A ^ B`  
Inputs: A, B; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__xor2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.411 | A 5.61, B 5.37 | 195 | 170 | 154 | 77 | 28.4 | 17.6 |
| ss_100C_1v60 | 2.713 | A 5.55, B 5.31 | 263 | 232 | 198 | 119 | 23.4 | 14.6 |
| ff_n40C_1v95 | 0.075 | A 5.66, B 5.43 | 154 | 137 | 132 | 58 | 32.1 | 20.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
