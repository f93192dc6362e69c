# octim_sc18__clkinv_1

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 8.4456 um2 (1.38 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.251 | A 2.13 | 81 | 77 | 69 | 57 | 15.3 | -10.0 |
| ss_100C_1v60 | 1.352 | A 2.10 | 96 | 111 | 81 | 81 | 12.4 | -7.9 |
| ff_n40C_1v95 | 0.057 | A 2.16 | 75 | 56 | 66 | 47 | 17.8 | -11.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
