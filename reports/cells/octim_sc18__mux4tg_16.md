# octim_sc18__mux4tg_16

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 109.7928 um2 (17.94 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.862 | S1 9.99, S0 10.50, A3 1.54, A2 1.48, A1 1.53, A0 1.48 | 725 | 918 | 88 | 67 | 254.7 | 14.7 |
| ss_100C_1v60 | 13.949 | S1 9.88, S0 10.39, A3 1.50, A2 1.45, A1 1.50, A0 1.45 | 1106 | 1350 | 113 | 95 | 202.8 | 10.0 |
| ff_n40C_1v95 | 0.806 | S1 10.08, S0 10.58, A3 1.57, A2 1.51, A1 1.56, A0 1.51 | 532 | 657 | 75 | 51 | 296.6 | 16.7 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
