# octim_sc18__mux2tg_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.549 | S 4.42, A1 5.64, A0 5.59 | 218 | 227 | 55 | 44 | 15.5 | 26.8 |
| ss_100C_1v60 | 2.940 | S 4.35, A1 5.71, A0 5.66 | 305 | 319 | 70 | 65 | 12.7 | 21.5 |
| ff_n40C_1v95 | 0.131 | S 4.48, A1 5.56, A0 5.51 | 173 | 176 | 48 | 33 | 17.6 | 31.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
