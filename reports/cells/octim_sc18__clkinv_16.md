# octim_sc18__clkinv_16

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.966 | A 38.16 | 88 | 74 | 65 | 47 | 106.6 | 0.0 |
| ss_100C_1v60 | 13.527 | A 37.56 | 100 | 94 | 73 | 57 | 87.5 | 0.0 |
| ff_n40C_1v95 | 0.915 | A 38.68 | 79 | 59 | 61 | 42 | 124.5 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
