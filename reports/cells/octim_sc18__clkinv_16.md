# octim_sc18__clkinv_16

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__clkinv_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.659 | A 31.24 | 87 | 78 | 72 | 55 | 218.5 | -159.0 |
| ss_100C_1v60 | 12.566 | A 30.78 | 101 | 103 | 83 | 71 | 175.3 | -125.6 |
| ff_n40C_1v95 | 0.765 | A 31.65 | 78 | 61 | 66 | 47 | 255.8 | -185.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
