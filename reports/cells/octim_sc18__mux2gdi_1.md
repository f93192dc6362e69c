# octim_sc18__mux2gdi_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.002 | S 3.68, A1 4.81, A0 5.54 | 325 | 507 | 79 | 81 | 16.5 | 10.2 |
| ss_100C_1v60 | 0.038 | S 3.58, A1 4.79, A0 5.63 | 666 | 884 | 137 | 131 | 14.1 | 8.4 |
| ff_n40C_1v95 | 0.000 | S 3.77, A1 4.82, A0 5.53 | 209 | 329 | 61 | 55 | 18.4 | 12.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
