# octim_sc18__mux2ci_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 56.3040 um2 (9.20 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.107 | S 4.85, A1 1.47, A0 1.47 | 378 | 464 | 78 | 66 | 78.7 | 17.2 |
| ss_100C_1v60 | 5.864 | S 4.77, A1 1.43, A0 1.44 | 558 | 691 | 102 | 97 | 63.0 | 13.7 |
| ff_n40C_1v95 | 0.267 | S 4.91, A1 1.50, A0 1.50 | 292 | 340 | 67 | 50 | 91.2 | 20.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
