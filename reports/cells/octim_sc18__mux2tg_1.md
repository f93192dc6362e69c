# octim_sc18__mux2tg_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 36.5976 um2 (5.98 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.343 | S 4.44, A1 4.73, A0 4.67 | 186 | 226 | 54 | 49 | 15.2 | 22.5 |
| ss_100C_1v60 | 2.055 | S 4.36, A1 4.80, A0 4.75 | 276 | 332 | 71 | 80 | 12.5 | 18.0 |
| ff_n40C_1v95 | 0.075 | S 4.50, A1 4.64, A0 4.59 | 149 | 169 | 50 | 34 | 17.3 | 26.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
