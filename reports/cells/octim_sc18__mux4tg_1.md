# octim_sc18__mux4tg_1

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 76.0104 um2 (12.42 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.561 | S1 4.91, S0 6.94, A3 9.06, A2 9.02, A1 10.04, A0 9.89 | 305 | 301 | 49 | 38 | 31.3 | 27.0 |
| ss_100C_1v60 | 3.037 | S1 4.84, S0 6.86, A3 9.25, A2 9.21, A1 10.23, A0 10.08 | 475 | 452 | 66 | 59 | 25.2 | 21.7 |
| ff_n40C_1v95 | 0.134 | S1 4.97, S0 7.03, A3 8.88, A2 8.83, A1 9.86, A0 9.71 | 221 | 222 | 43 | 28 | 36.4 | 31.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
