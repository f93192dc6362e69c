# octim_sc18__mux2tg_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 56.3040 um2 (9.20 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.230 | S 4.42, A1 5.64, A0 5.58 | 428 | 461 | 105 | 97 | 251.4 | -14.7 |
| ss_100C_1v60 | 15.033 | S 4.36, A1 5.71, A0 5.66 | 602 | 631 | 143 | 130 | 199.3 | -16.7 |
| ff_n40C_1v95 | 0.962 | S 4.49, A1 5.56, A0 5.50 | 329 | 377 | 84 | 80 | 299.3 | 0.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
