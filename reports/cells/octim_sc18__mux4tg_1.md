# octim_sc18__mux4tg_1

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 76.0104 um2 (12.42 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.561 | S1 4.93, S0 6.96, A3 9.08, A2 9.03, A1 10.05, A0 9.90 | 330 | 330 | 57 | 45 | 23.2 | 35.1 |
| ss_100C_1v60 | 3.037 | S1 4.85, S0 6.85, A3 9.25, A2 9.21, A1 10.23, A0 10.08 | 510 | 486 | 74 | 67 | 18.8 | 28.1 |
| ff_n40C_1v95 | 0.134 | S1 4.99, S0 7.05, A3 8.89, A2 8.84, A1 9.86, A0 9.71 | 243 | 248 | 50 | 34 | 27.0 | 40.8 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
