# octim_sc18__clkinv_1

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.268 | A 2.56 | 71 | 65 | 57 | 46 | 16.7 | -10.4 |
| ss_100C_1v60 | 1.421 | A 2.51 | 84 | 89 | 66 | 59 | 13.6 | -8.2 |
| ff_n40C_1v95 | 0.064 | A 2.58 | 63 | 45 | 54 | 40 | 19.4 | -12.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
