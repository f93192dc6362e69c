# octim_sc18__mux2gdi_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 47.8584 um2 (7.82 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.114 | S 3.67, A1 4.64, A0 5.37 | 423 | 653 | 62 | 50 | 138.6 | 13.2 |
| ss_100C_1v60 | 9.903 | S 3.57, A1 4.61, A0 5.47 | 751 | 1076 | 80 | 70 | 112.1 | 10.1 |
| ff_n40C_1v95 | 0.624 | S 3.75, A1 4.68, A0 5.36 | 297 | 444 | 52 | 40 | 159.9 | 16.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
