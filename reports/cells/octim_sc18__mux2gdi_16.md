# octim_sc18__mux2gdi_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 59.1192 um2 (9.66 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.960 | S 3.66, A1 4.65, A0 5.37 | 461 | 696 | 66 | 53 | 266.0 | 3.3 |
| ss_100C_1v60 | 18.350 | S 3.57, A1 4.63, A0 5.46 | 813 | 1147 | 84 | 73 | 213.8 | 1.1 |
| ff_n40C_1v95 | 1.187 | S 3.75, A1 4.65, A0 5.36 | 329 | 477 | 56 | 42 | 308.6 | 6.9 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
