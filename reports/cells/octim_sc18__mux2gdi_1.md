# octim_sc18__mux2gdi_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.276 | S 3.67, A1 4.70, A0 5.40 | 284 | 500 | 69 | 88 | 15.8 | 8.4 |
| ss_100C_1v60 | 1.458 | S 3.58, A1 4.65, A0 5.50 | 550 | 866 | 122 | 138 | 13.3 | 6.8 |
| ff_n40C_1v95 | 0.070 | S 3.75, A1 4.71, A0 5.39 | 189 | 321 | 51 | 62 | 17.8 | 9.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
