# octim_sc18__mux4tg_4

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 95.7168 um2 (15.64 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.123 | S1 9.75, S0 10.01, A3 1.53, A2 1.48, A1 1.53, A0 1.48 | 583 | 868 | 78 | 66 | 98.7 | 51.5 |
| ss_100C_1v60 | 6.036 | S1 9.53, S0 9.87, A3 1.50, A2 1.44, A1 1.49, A0 1.45 | 909 | 1309 | 103 | 97 | 78.9 | 40.6 |
| ff_n40C_1v95 | 0.268 | S1 9.78, S0 10.11, A3 1.57, A2 1.51, A1 1.57, A0 1.52 | 432 | 622 | 67 | 51 | 110.6 | 61.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
