# octim_sc18__mux2ci_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 47.8584 um2 (7.82 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.860 | S 3.91, A1 1.64, A0 1.61 | 329 | 401 | 71 | 86 | 77.3 | 11.5 |
| ss_100C_1v60 | 4.368 | S 3.88, A1 1.61, A0 1.59 | 507 | 587 | 109 | 123 | 62.1 | 8.9 |
| ff_n40C_1v95 | 0.250 | S 3.94, A1 1.67, A0 1.64 | 240 | 286 | 54 | 65 | 90.0 | 14.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
