# octim_sc18__buf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.381 | A 2.05 | 105 | 111 | 61 | 39 | 5.5 | 12.1 |
| ss_100C_1v60 | 2.231 | A 2.02 | 145 | 149 | 81 | 60 | 4.7 | 9.8 |
| ff_n40C_1v95 | 0.075 | A 2.08 | 79 | 88 | 52 | 30 | 6.1 | 14.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
