# octim_sc18__inv_1

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__inv_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.189 | A 2.09 | 90 | 69 | 77 | 50 | 15.0 | -9.7 |
| ss_100C_1v60 | 1.114 | A 2.06 | 107 | 95 | 93 | 66 | 12.1 | -7.6 |
| ff_n40C_1v95 | 0.036 | A 2.12 | 79 | 50 | 70 | 44 | 17.3 | -11.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
