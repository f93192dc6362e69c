# octim_sc18__mux2tg_1

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 16.8912 um2 (2.76 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.338 | S 3.49, A1 4.78, A0 4.83 | 220 | 272 | 67 | 62 | 26.2 | 18.3 |
| ss_100C_1v60 | 2.052 | S 3.42, A1 4.85, A0 4.90 | 327 | 397 | 87 | 98 | 21.3 | 14.7 |
| ff_n40C_1v95 | 0.069 | S 3.56, A1 4.70, A0 4.74 | 174 | 204 | 61 | 45 | 30.1 | 21.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
