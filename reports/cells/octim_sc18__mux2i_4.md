# octim_sc18__mux2i_4

Function: `Y = !(S ? A1 : A0)`  
Inputs: S, A1, A0; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 33.7824 um2 (5.52 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2i_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.942 | S 4.87, A1 1.99, A0 1.99 | 337 | 355 | 93 | 85 | 75.7 | 1.8 |
| ss_100C_1v60 | 5.632 | S 4.80, A1 1.96, A0 1.96 | 483 | 523 | 120 | 122 | 60.8 | 1.7 |
| ff_n40C_1v95 | 0.190 | S 4.92, A1 2.02, A0 2.02 | 257 | 263 | 82 | 65 | 87.7 | 2.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
