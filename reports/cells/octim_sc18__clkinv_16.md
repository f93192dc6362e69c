# octim_sc18__clkinv_16

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.672 | A 31.27 | 75 | 69 | 57 | 47 | 88.1 | 0.0 |
| ss_100C_1v60 | 12.577 | A 30.80 | 88 | 92 | 66 | 59 | 72.8 | 0.0 |
| ff_n40C_1v95 | 0.780 | A 31.67 | 66 | 51 | 55 | 42 | 102.4 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
