# octim_sc18__clkinv_8

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.330 | A 15.62 | 82 | 74 | 69 | 53 | 109.3 | -79.6 |
| ss_100C_1v60 | 6.283 | A 15.39 | 96 | 98 | 80 | 69 | 87.7 | -62.8 |
| ff_n40C_1v95 | 0.383 | A 15.82 | 73 | 56 | 64 | 46 | 127.8 | -92.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
