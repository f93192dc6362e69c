# octim_sc18__buf_8

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.523 | A 3.90 | 151 | 173 | 74 | 53 | 103.9 | -14.3 |
| ss_100C_1v60 | 7.457 | A 3.83 | 199 | 225 | 94 | 74 | 83.7 | -11.6 |
| ff_n40C_1v95 | 0.412 | A 3.95 | 124 | 145 | 65 | 43 | 120.2 | -16.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
