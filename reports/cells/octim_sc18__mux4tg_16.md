# octim_sc18__mux4tg_16

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 109.7928 um2 (17.94 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2.862 | S1 9.95, S0 10.50, A3 1.53, A2 1.48, A1 1.53, A0 1.48 | 723 | 917 | 88 | 67 | 254.2 | 14.5 |
| ss_100C_1v60 | 13.949 | S1 9.96, S0 10.38, A3 1.49, A2 1.44, A1 1.49, A0 1.44 | 1101 | 1349 | 113 | 96 | 203.2 | 11.0 |
| ff_n40C_1v95 | 0.806 | S1 10.05, S0 10.57, A3 1.56, A2 1.51, A1 1.56, A0 1.51 | 531 | 658 | 75 | 51 | 299.3 | 17.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
