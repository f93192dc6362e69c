# octim_sc18__mux2ci_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 70.3800 um2 (11.50 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.846 | S 4.85, A1 1.46, A0 1.47 | 486 | 477 | 88 | 66 | 235.5 | -22.8 |
| ss_100C_1v60 | 13.776 | S 4.78, A1 1.43, A0 1.44 | 700 | 696 | 112 | 95 | 188.1 | -18.3 |
| ff_n40C_1v95 | 0.804 | S 4.91, A1 1.50, A0 1.51 | 371 | 349 | 75 | 51 | 274.2 | -26.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
