# octim_sc18__mux2ci_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 39.4128 um2 (6.44 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.205 | S 4.43, A1 1.47, A0 1.48 | 243 | 311 | 68 | 77 | 22.4 | 27.2 |
| ss_100C_1v60 | 1.297 | S 4.36, A1 1.43, A0 1.44 | 361 | 479 | 94 | 124 | 18.2 | 21.8 |
| ff_n40C_1v95 | 0.042 | S 4.48, A1 1.50, A0 1.51 | 184 | 215 | 55 | 55 | 25.7 | 31.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
