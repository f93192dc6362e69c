# octim_sc18__mux4tg_1

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 78.8256 um2 (12.88 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.213 | S1 9.29, S0 9.39, A3 1.54, A2 1.48, A1 1.53, A0 1.49 | 447 | 699 | 110 | 144 | 47.2 | 49.2 |
| ss_100C_1v60 | 1.463 | S1 9.15, S0 9.30, A3 1.50, A2 1.44, A1 1.50, A0 1.45 | 694 | 1060 | 166 | 233 | 37.4 | 39.4 |
| ff_n40C_1v95 | 0.034 | S1 9.39, S0 9.49, A3 1.57, A2 1.51, A1 1.57, A0 1.52 | 327 | 489 | 83 | 102 | 52.0 | 57.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
