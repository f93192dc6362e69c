# octim_sc18__clkinv_8

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.483 | A 19.06 | 67 | 57 | 54 | 41 | 118.3 | -83.0 |
| ss_100C_1v60 | 6.764 | A 18.69 | 80 | 79 | 62 | 51 | 95.0 | -65.7 |
| ff_n40C_1v95 | 0.457 | A 19.23 | 59 | 42 | 50 | 36 | 139.1 | -96.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
