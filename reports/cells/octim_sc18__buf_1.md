# octim_sc18__buf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.381 | A 2.13 | 106 | 112 | 61 | 39 | 5.5 | 12.3 |
| ss_100C_1v60 | 2.231 | A 2.09 | 146 | 150 | 81 | 60 | 4.6 | 9.9 |
| ff_n40C_1v95 | 0.075 | A 2.16 | 79 | 88 | 52 | 30 | 6.1 | 14.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
