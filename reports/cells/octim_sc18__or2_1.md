# octim_sc18__or2_1

Function: `X = A | B`  
Inputs: A, B; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__or2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.277 | A 2.26, B 2.34 | 132 | 161 | 71 | 53 | 13.6 | 10.1 |
| ss_100C_1v60 | 1.748 | A 2.22, B 2.31 | 178 | 221 | 92 | 78 | 11.1 | 8.4 |
| ff_n40C_1v95 | 0.053 | A 2.29, B 2.38 | 102 | 128 | 61 | 41 | 15.7 | 11.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
