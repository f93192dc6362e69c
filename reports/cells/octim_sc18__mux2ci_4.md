# octim_sc18__mux2ci_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 56.3040 um2 (9.20 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.119 | S 4.42, A1 1.47, A0 1.48 | 345 | 430 | 66 | 58 | 46.5 | 49.8 |
| ss_100C_1v60 | 5.874 | S 4.35, A1 1.43, A0 1.44 | 522 | 652 | 89 | 87 | 37.7 | 39.6 |
| ff_n40C_1v95 | 0.281 | S 4.48, A1 1.50, A0 1.51 | 262 | 310 | 56 | 44 | 53.2 | 58.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
