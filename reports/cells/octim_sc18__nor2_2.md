# octim_sc18__nor2_2

Function: `Y = !(A | B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nor2_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.240 | A 4.23, B 4.33 | 133 | 79 | 119 | 54 | 40.5 | -19.2 |
| ss_100C_1v60 | 1.324 | A 4.16, B 4.26 | 165 | 104 | 151 | 70 | 33.1 | -15.2 |
| ff_n40C_1v95 | 0.062 | A 4.28, B 4.39 | 114 | 61 | 101 | 47 | 46.1 | -22.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
