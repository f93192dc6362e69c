# octim_sc18__clkinv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.742 | A 9.48 | 69 | 58 | 53 | 41 | 59.2 | -41.5 |
| ss_100C_1v60 | 3.382 | A 9.36 | 82 | 80 | 61 | 50 | 47.6 | -32.8 |
| ff_n40C_1v95 | 0.229 | A 9.61 | 59 | 42 | 50 | 36 | 69.6 | -48.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
