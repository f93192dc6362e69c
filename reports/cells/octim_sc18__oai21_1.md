# octim_sc18__oai21_1

Function: `Y = !((A1 | A2) & B1)`  
Inputs: A1, A2, B1; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 14.0760 um2 (2.30 x 6.12 um)  
Layout: `build/png/octim_sc18__oai21_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.283 | A1 2.51, A2 2.48, B1 2.52 | 161 | 102 | 144 | 75 | 26.1 | -8.9 |
| ss_100C_1v60 | 1.657 | A1 2.47, A2 2.44, B1 2.47 | 203 | 152 | 187 | 113 | 21.3 | -7.0 |
| ff_n40C_1v95 | 0.059 | A1 2.54, A2 2.51, B1 2.55 | 139 | 72 | 124 | 58 | 29.5 | -10.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
