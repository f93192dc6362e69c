# octim_sc18__mux2ci_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 45.0432 um2 (7.36 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.387 | S 3.91, A1 1.64, A0 1.61 | 281 | 284 | 65 | 69 | 26.7 | 27.7 |
| ss_100C_1v60 | 2.407 | S 3.87, A1 1.61, A0 1.58 | 415 | 416 | 90 | 99 | 21.8 | 22.5 |
| ff_n40C_1v95 | 0.086 | S 3.95, A1 1.67, A0 1.64 | 213 | 201 | 54 | 53 | 30.6 | 31.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
