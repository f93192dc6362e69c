# octim_sc18__buf_2

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.497 | A 2.05 | 118 | 126 | 61 | 39 | 11.4 | 16.5 |
| ss_100C_1v60 | 2.609 | A 2.01 | 160 | 165 | 80 | 57 | 9.7 | 13.2 |
| ff_n40C_1v95 | 0.122 | A 2.08 | 91 | 103 | 53 | 30 | 12.6 | 19.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
