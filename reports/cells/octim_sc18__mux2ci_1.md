# octim_sc18__mux2ci_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.197 | S 3.95, A1 1.58, A0 1.57 | 250 | 329 | 84 | 88 | 28.9 | 16.9 |
| ss_100C_1v60 | 1.291 | S 3.88, A1 1.54, A0 1.53 | 363 | 498 | 112 | 139 | 23.3 | 13.6 |
| ff_n40C_1v95 | 0.033 | S 4.01, A1 1.61, A0 1.60 | 192 | 231 | 69 | 64 | 33.5 | 19.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
