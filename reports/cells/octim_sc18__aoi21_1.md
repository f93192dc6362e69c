# octim_sc18__aoi21_1

Function: `Y = !((A1 & A2) | B1)`  
Inputs: A1, A2, B1; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__aoi21_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.243 | A1 2.53, A2 2.48, B1 2.51 | 166 | 98 | 148 | 74 | 26.6 | -8.9 |
| ss_100C_1v60 | 1.519 | A1 2.49, A2 2.45, B1 2.47 | 209 | 147 | 190 | 114 | 21.8 | -7.0 |
| ff_n40C_1v95 | 0.048 | A1 2.56, A2 2.51, B1 2.55 | 143 | 70 | 127 | 57 | 30.1 | -10.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
