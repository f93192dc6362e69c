# octim_sc18__mux2ci_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 45.0432 um2 (7.36 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.387 | S 3.88, A1 1.64, A0 1.61 | 258 | 264 | 56 | 61 | 34.7 | 19.6 |
| ss_100C_1v60 | 2.407 | S 3.86, A1 1.61, A0 1.58 | 387 | 393 | 81 | 90 | 28.1 | 16.2 |
| ff_n40C_1v95 | 0.086 | S 3.92, A1 1.67, A0 1.64 | 193 | 182 | 46 | 46 | 40.0 | 22.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
