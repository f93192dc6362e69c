# octim_sc18__mux2tg_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.549 | S 4.42, A1 5.64, A0 5.58 | 199 | 207 | 47 | 38 | 23.6 | 18.7 |
| ss_100C_1v60 | 2.940 | S 4.33, A1 5.70, A0 5.65 | 282 | 296 | 62 | 58 | 19.1 | 15.1 |
| ff_n40C_1v95 | 0.131 | S 4.46, A1 5.55, A0 5.50 | 155 | 158 | 41 | 28 | 27.1 | 21.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
