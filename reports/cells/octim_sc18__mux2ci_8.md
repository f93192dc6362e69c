# octim_sc18__mux2ci_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 61.9344 um2 (10.12 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.768 | S 4.85, A1 1.47, A0 1.47 | 396 | 486 | 80 | 67 | 132.5 | 5.2 |
| ss_100C_1v60 | 8.996 | S 4.78, A1 1.43, A0 1.44 | 570 | 724 | 103 | 98 | 106.1 | 4.1 |
| ff_n40C_1v95 | 0.455 | S 4.91, A1 1.50, A0 1.50 | 311 | 352 | 70 | 50 | 153.6 | 6.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
