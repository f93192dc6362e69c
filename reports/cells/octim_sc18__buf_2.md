# octim_sc18__buf_2

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.494 | A 2.05 | 131 | 138 | 72 | 46 | 27.8 | 0.3 |
| ss_100C_1v60 | 2.606 | A 2.01 | 174 | 180 | 91 | 66 | 22.6 | 0.4 |
| ff_n40C_1v95 | 0.118 | A 2.08 | 103 | 113 | 62 | 37 | 31.8 | 0.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
