# octim_sc18__mux4tg_8

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 84.4560 um2 (13.80 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.775 | S1 4.94, S0 6.96, A3 9.07, A2 9.02, A1 10.04, A0 9.89 | 419 | 402 | 66 | 55 | 133.7 | 7.4 |
| ss_100C_1v60 | 8.380 | S1 4.87, S0 6.85, A3 9.25, A2 9.21, A1 10.23, A0 10.08 | 640 | 590 | 93 | 77 | 107.0 | 5.1 |
| ff_n40C_1v95 | 0.527 | S1 4.99, S0 7.03, A3 8.87, A2 8.83, A1 9.85, A0 9.70 | 304 | 308 | 54 | 45 | 156.7 | 10.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
