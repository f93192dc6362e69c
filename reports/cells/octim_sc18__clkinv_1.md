# octim_sc18__clkinv_1

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.253 | A 2.13 | 78 | 74 | 61 | 51 | 7.2 | 0.0 |
| ss_100C_1v60 | 1.354 | A 2.10 | 92 | 106 | 72 | 73 | 6.0 | 0.0 |
| ff_n40C_1v95 | 0.059 | A 2.16 | 72 | 53 | 60 | 44 | 8.2 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
