# octim_sc18__clkinv_8

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.483 | A 19.08 | 81 | 68 | 62 | 45 | 53.3 | 0.0 |
| ss_100C_1v60 | 6.764 | A 18.78 | 93 | 89 | 70 | 54 | 43.9 | 0.0 |
| ff_n40C_1v95 | 0.457 | A 19.34 | 72 | 53 | 58 | 41 | 62.1 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
