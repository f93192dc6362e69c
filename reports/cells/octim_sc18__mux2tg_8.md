# octim_sc18__mux2tg_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 45.0432 um2 (7.36 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.754 | S 4.42, A1 5.64, A0 5.58 | 325 | 337 | 77 | 66 | 125.8 | -0.5 |
| ss_100C_1v60 | 8.275 | S 4.34, A1 5.70, A0 5.65 | 455 | 465 | 103 | 90 | 100.9 | -1.3 |
| ff_n40C_1v95 | 0.513 | S 4.48, A1 5.56, A0 5.50 | 252 | 272 | 64 | 54 | 146.7 | 1.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
