# octim_sc18__and2_1

Function: `X = A & B`  
Inputs: A, B; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__and2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.472 | A 2.19, B 2.29 | 130 | 137 | 73 | 47 | 14.3 | 7.8 |
| ss_100C_1v60 | 2.786 | A 2.15, B 2.25 | 182 | 180 | 94 | 69 | 11.6 | 6.4 |
| ff_n40C_1v95 | 0.089 | A 2.22, B 2.33 | 99 | 111 | 62 | 36 | 16.3 | 9.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
