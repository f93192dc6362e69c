# octim_sc18__mux4tg_8

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 101.3472 um2 (16.56 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.808 | S1 8.96, S0 9.29, A3 1.54, A2 1.49, A1 1.54, A0 1.49 | 558 | 791 | 65 | 58 | 87.4 | 104.7 |
| ss_100C_1v60 | 9.187 | S1 8.88, S0 9.19, A3 1.50, A2 1.45, A1 1.50, A0 1.45 | 871 | 1236 | 87 | 88 | 70.5 | 83.1 |
| ff_n40C_1v95 | 0.484 | S1 9.02, S0 9.37, A3 1.57, A2 1.52, A1 1.57, A0 1.52 | 410 | 550 | 56 | 43 | 100.6 | 123.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
