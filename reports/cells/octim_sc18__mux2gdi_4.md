# octim_sc18__mux2gdi_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 28.1520 um2 (4.60 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2gdi_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.750 | S 3.67, A1 4.59, A0 5.32 | 395 | 718 | 92 | 120 | 27.4 | 34.1 |
| ss_100C_1v60 | 3.419 | S 3.58, A1 4.56, A0 5.43 | 788 | 1260 | 171 | 192 | 24.3 | 27.0 |
| ff_n40C_1v95 | 0.235 | S 3.76, A1 4.63, A0 5.33 | 252 | 465 | 63 | 83 | 30.5 | 41.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
