# octim_sc18__mux2gdi_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.740 | S 3.67, A1 4.64, A0 5.36 | 394 | 717 | 92 | 120 | 60.0 | 1.8 |
| ss_100C_1v60 | 3.413 | S 3.57, A1 4.62, A0 5.46 | 785 | 1258 | 170 | 191 | 49.9 | 1.5 |
| ff_n40C_1v95 | 0.225 | S 3.75, A1 4.65, A0 5.36 | 249 | 462 | 63 | 83 | 68.8 | 3.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
