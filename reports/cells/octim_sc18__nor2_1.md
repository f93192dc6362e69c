# octim_sc18__nor2_1

Function: `Y = !(A | B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nor2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.183 | A 2.25, B 2.33 | 133 | 82 | 122 | 57 | 21.1 | -9.6 |
| ss_100C_1v60 | 1.189 | A 2.23, B 2.30 | 166 | 112 | 156 | 78 | 17.3 | -7.6 |
| ff_n40C_1v95 | 0.035 | A 2.28, B 2.36 | 115 | 60 | 106 | 49 | 24.0 | -11.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
