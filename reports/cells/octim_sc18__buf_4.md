# octim_sc18__buf_4

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 19.7064 um2 (3.22 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.803 | A 2.12 | 141 | 158 | 61 | 46 | 19.6 | 25.9 |
| ss_100C_1v60 | 4.100 | A 2.09 | 193 | 210 | 81 | 65 | 16.4 | 20.4 |
| ff_n40C_1v95 | 0.206 | A 2.15 | 110 | 130 | 52 | 36 | 21.9 | 30.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
