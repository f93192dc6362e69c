# octim_sc18__clkinv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.742 | A 9.53 | 78 | 66 | 59 | 45 | 26.7 | 0.0 |
| ss_100C_1v60 | 3.382 | A 9.38 | 90 | 87 | 67 | 53 | 22.0 | 0.0 |
| ff_n40C_1v95 | 0.229 | A 9.66 | 69 | 51 | 56 | 41 | 31.1 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
