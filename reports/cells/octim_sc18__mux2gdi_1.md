# octim_sc18__mux2gdi_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 25.3368 um2 (4.14 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.276 | S 3.67, A1 4.60, A0 5.33 | 285 | 501 | 68 | 89 | 7.9 | 16.6 |
| ss_100C_1v60 | 1.458 | S 3.58, A1 4.57, A0 5.44 | 554 | 868 | 123 | 139 | 7.5 | 13.3 |
| ff_n40C_1v95 | 0.070 | S 3.75, A1 4.64, A0 5.34 | 190 | 328 | 51 | 63 | 8.4 | 19.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
