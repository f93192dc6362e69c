# octim_sc18__inv_2

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__inv_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.306 | A 3.87 | 85 | 62 | 67 | 43 | 12.6 | 0.0 |
| ss_100C_1v60 | 1.493 | A 3.80 | 99 | 84 | 80 | 52 | 10.6 | 0.0 |
| ff_n40C_1v95 | 0.084 | A 3.93 | 75 | 46 | 62 | 39 | 14.5 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
