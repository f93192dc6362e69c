# octim_sc18__mux2tg_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 39.4128 um2 (6.44 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.015 | S 4.42, A1 5.63, A0 5.58 | 268 | 273 | 61 | 49 | 66.1 | 10.3 |
| ss_100C_1v60 | 4.895 | S 4.35, A1 5.70, A0 5.65 | 374 | 378 | 80 | 69 | 53.2 | 8.0 |
| ff_n40C_1v95 | 0.288 | S 4.49, A1 5.56, A0 5.50 | 208 | 217 | 52 | 39 | 76.5 | 12.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
