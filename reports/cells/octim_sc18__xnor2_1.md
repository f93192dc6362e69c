# octim_sc18__xnor2_1

Function: `Y = !(A ^ B)`  
Inputs: A, B; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__xnor2_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.626 | A 5.45, B 5.34 | 168 | 166 | 150 | 79 | 28.7 | 13.6 |
| ss_100C_1v60 | 3.666 | A 5.37, B 5.26 | 213 | 227 | 195 | 123 | 23.6 | 11.3 |
| ff_n40C_1v95 | 0.126 | A 5.50, B 5.41 | 145 | 132 | 129 | 56 | 32.5 | 15.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
