# octim_sc18__mux2tg_4

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 39.4128 um2 (6.44 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.022 | S 4.42, A1 5.64, A0 5.59 | 242 | 248 | 50 | 41 | 66.1 | 10.5 |
| ss_100C_1v60 | 4.901 | S 4.35, A1 5.71, A0 5.65 | 345 | 350 | 69 | 60 | 53.3 | 8.1 |
| ff_n40C_1v95 | 0.296 | S 4.49, A1 5.55, A0 5.50 | 184 | 195 | 42 | 33 | 76.4 | 12.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
