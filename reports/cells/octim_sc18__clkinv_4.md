# octim_sc18__clkinv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.665 | A 7.80 | 81 | 73 | 65 | 52 | 54.7 | -39.8 |
| ss_100C_1v60 | 3.142 | A 7.69 | 94 | 97 | 76 | 67 | 43.9 | -31.5 |
| ff_n40C_1v95 | 0.191 | A 7.90 | 72 | 56 | 61 | 45 | 63.8 | -46.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
