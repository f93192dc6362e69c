# octim_sc18__mux2i_16

Function: `Y = !(S ? A1 : A0)`  
Inputs: S, A1, A0; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 81.6408 um2 (13.34 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2i_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 4.382 | S 4.87, A1 1.99, A0 1.99 | 458 | 453 | 90 | 69 | 257.7 | -14.1 |
| ss_100C_1v60 | 24.569 | S 4.81, A1 1.96, A0 1.96 | 664 | 669 | 115 | 99 | 206.2 | -11.2 |
| ff_n40C_1v95 | 0.945 | S 4.92, A1 2.02, A0 2.02 | 348 | 344 | 79 | 54 | 299.0 | -15.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
