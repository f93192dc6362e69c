# octim_sc18__nor2_1

Function: `Y = !(A | B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nor2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.184 | A 2.26, B 2.33 | 126 | 77 | 112 | 50 | 13.1 | 0.0 |
| ss_100C_1v60 | 1.190 | A 2.23, B 2.30 | 159 | 106 | 146 | 70 | 11.0 | 0.0 |
| ff_n40C_1v95 | 0.036 | A 2.29, B 2.37 | 109 | 56 | 96 | 44 | 14.6 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
