# octim_sc18__mux2gdi_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 47.8584 um2 (7.82 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.114 | S 3.66, A1 4.65, A0 5.37 | 423 | 654 | 62 | 50 | 138.3 | 13.4 |
| ss_100C_1v60 | 9.903 | S 3.57, A1 4.63, A0 5.46 | 756 | 1083 | 80 | 70 | 111.7 | 10.1 |
| ff_n40C_1v95 | 0.624 | S 3.75, A1 4.65, A0 5.36 | 296 | 446 | 52 | 40 | 159.8 | 16.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
