# octim_sc18__mux2ci_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 39.4128 um2 (6.44 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.205 | S 4.41, A1 1.46, A0 1.47 | 263 | 331 | 78 | 84 | 30.4 | 18.9 |
| ss_100C_1v60 | 1.297 | S 4.35, A1 1.43, A0 1.44 | 383 | 502 | 104 | 131 | 24.5 | 15.3 |
| ff_n40C_1v95 | 0.042 | S 4.49, A1 1.50, A0 1.50 | 202 | 233 | 64 | 61 | 35.2 | 21.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
