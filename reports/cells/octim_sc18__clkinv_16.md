# octim_sc18__clkinv_16

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.966 | A 37.98 | 66 | 56 | 54 | 41 | 236.5 | -166.2 |
| ss_100C_1v60 | 13.527 | A 37.50 | 79 | 78 | 62 | 51 | 189.9 | -131.4 |
| ff_n40C_1v95 | 0.915 | A 38.59 | 57 | 41 | 50 | 36 | 278.4 | -193.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
