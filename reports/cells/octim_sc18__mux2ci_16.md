# octim_sc18__mux2ci_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 70.3800 um2 (11.50 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.846 | S 4.86, A1 1.47, A0 1.47 | 488 | 477 | 88 | 66 | 235.6 | -22.9 |
| ss_100C_1v60 | 13.776 | S 4.79, A1 1.43, A0 1.44 | 701 | 697 | 112 | 95 | 188.2 | -18.4 |
| ff_n40C_1v95 | 0.804 | S 4.92, A1 1.50, A0 1.50 | 372 | 349 | 75 | 51 | 274.4 | -26.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
