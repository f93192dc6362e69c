# octim_sc18__buf_1

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.378 | A 2.05 | 116 | 120 | 71 | 46 | 13.7 | 4.1 |
| ss_100C_1v60 | 2.228 | A 2.01 | 156 | 160 | 91 | 67 | 11.1 | 3.4 |
| ff_n40C_1v95 | 0.071 | A 2.08 | 89 | 96 | 61 | 35 | 15.8 | 4.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
