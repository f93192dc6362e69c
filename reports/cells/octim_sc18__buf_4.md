# octim_sc18__buf_4

Function: `X = A`  
Inputs: A; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 19.7064 um2 (3.22 x 6.12 um)  
Layout: `build/png/octim_sc18__buf_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.798 | A 2.12 | 155 | 173 | 72 | 53 | 52.1 | -6.6 |
| ss_100C_1v60 | 4.096 | A 2.08 | 207 | 226 | 93 | 74 | 41.9 | -5.3 |
| ff_n40C_1v95 | 0.200 | A 2.15 | 123 | 143 | 62 | 42 | 60.2 | -7.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
