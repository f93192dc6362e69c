# octim_sc18__clkinv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.742 | A 9.53 | 70 | 60 | 53 | 41 | 26.7 | 0.0 |
| ss_100C_1v60 | 3.382 | A 9.38 | 82 | 81 | 60 | 49 | 21.9 | 0.0 |
| ff_n40C_1v95 | 0.229 | A 9.66 | 61 | 44 | 50 | 37 | 31.3 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
