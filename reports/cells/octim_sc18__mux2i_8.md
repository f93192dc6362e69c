# octim_sc18__mux2i_8

Function: `Y = !(S ? A1 : A0)`  
Inputs: S, A1, A0; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 39.4128 um2 (6.44 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2i_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.612 | S 4.87, A1 1.99, A0 1.99 | 379 | 382 | 101 | 91 | 123.8 | -16.5 |
| ss_100C_1v60 | 9.142 | S 4.81, A1 1.96, A0 1.96 | 532 | 561 | 129 | 130 | 99.1 | -13.1 |
| ff_n40C_1v95 | 0.345 | S 4.92, A1 2.02, A0 2.02 | 290 | 290 | 88 | 71 | 143.6 | -19.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
