# octim_sc18__nor2_2

Function: `Y = !(A | B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__nor2_2.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.242 | A 4.23, B 4.33 | 123 | 73 | 106 | 46 | 24.4 | 0.0 |
| ss_100C_1v60 | 1.325 | A 4.17, B 4.26 | 154 | 97 | 138 | 60 | 20.5 | 0.0 |
| ff_n40C_1v95 | 0.063 | A 4.29, B 4.40 | 105 | 55 | 90 | 42 | 27.1 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
