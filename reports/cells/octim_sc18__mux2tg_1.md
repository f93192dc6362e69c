# octim_sc18__mux2tg_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.343 | S 4.42, A1 4.72, A0 4.67 | 201 | 244 | 61 | 55 | 23.3 | 14.3 |
| ss_100C_1v60 | 2.055 | S 4.35, A1 4.79, A0 4.75 | 295 | 353 | 79 | 88 | 18.9 | 11.5 |
| ff_n40C_1v95 | 0.075 | S 4.49, A1 4.63, A0 4.58 | 163 | 184 | 57 | 40 | 26.8 | 16.6 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
