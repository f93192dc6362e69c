# octim_sc18__mux4tg_4

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 95.7168 um2 (15.64 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.123 | S1 9.61, S0 10.00, A3 1.53, A2 1.47, A1 1.53, A0 1.48 | 583 | 869 | 78 | 66 | 98.4 | 51.2 |
| ss_100C_1v60 | 6.036 | S1 9.50, S0 9.91, A3 1.49, A2 1.44, A1 1.49, A0 1.44 | 903 | 1305 | 103 | 97 | 78.7 | 41.0 |
| ff_n40C_1v95 | 0.268 | S1 9.67, S0 10.06, A3 1.56, A2 1.51, A1 1.56, A0 1.51 | 432 | 624 | 67 | 50 | 110.4 | 61.2 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
