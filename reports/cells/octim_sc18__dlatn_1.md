# octim_sc18__dlatn_1

Function: `Q = D while GATE_N = 0, held while GATE_N = 1`  
Inputs: D, GATE_N; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 70.3800 um2 (11.50 x 6.12 um)  
Layout: `build/png/octim_sc18__dlatn_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.507 | D 2.82, GATE_N 2.28 | 339 | 611 | 73 | 186 | 53.1 | 67.6 |
| ss_100C_1v60 | 2.901 | D 2.79, GATE_N 2.25 | 513 | 880 | 108 | 232 | 42.4 | 50.0 |
| ff_n40C_1v95 | 0.116 | D 2.84, GATE_N 2.32 | 252 | 438 | 60 | 156 | 61.9 | 86.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
