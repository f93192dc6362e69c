# octim_sc18__mux2tg_16

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 56.3040 um2 (9.20 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.246 | S 4.42, A1 5.64, A0 5.59 | 380 | 408 | 83 | 77 | 249.2 | -19.7 |
| ss_100C_1v60 | 15.046 | S 4.35, A1 5.72, A0 5.66 | 548 | 570 | 119 | 107 | 198.2 | -18.8 |
| ff_n40C_1v95 | 0.981 | S 4.48, A1 5.56, A0 5.51 | 284 | 330 | 65 | 64 | 295.2 | -9.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
