# octim_sc18__mux2ci_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 53.4888 um2 (8.74 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.601 | S 3.92, A1 1.65, A0 1.61 | 416 | 586 | 94 | 123 | 140.2 | 9.4 |
| ss_100C_1v60 | 7.750 | S 3.86, A1 1.62, A0 1.58 | 653 | 854 | 149 | 174 | 112.2 | 4.2 |
| ff_n40C_1v95 | 0.479 | S 3.95, A1 1.67, A0 1.64 | 300 | 422 | 70 | 94 | 165.5 | 23.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
