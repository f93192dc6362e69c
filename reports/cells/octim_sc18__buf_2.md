# octim_sc18__buf_2

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.497 | A 2.12 | 119 | 126 | 61 | 39 | 11.4 | 16.7 |
| ss_100C_1v60 | 2.609 | A 2.09 | 161 | 166 | 80 | 58 | 9.7 | 13.3 |
| ff_n40C_1v95 | 0.122 | A 2.15 | 91 | 103 | 53 | 30 | 12.5 | 19.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
