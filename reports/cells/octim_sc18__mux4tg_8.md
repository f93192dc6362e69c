# octim_sc18__mux4tg_8

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 101.3472 um2 (16.56 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.784 | S1 9.78, S0 10.23, A3 1.53, A2 1.48, A1 1.53, A0 1.48 | 609 | 910 | 81 | 67 | 153.4 | 40.6 |
| ss_100C_1v60 | 9.168 | S1 9.73, S0 10.10, A3 1.49, A2 1.44, A1 1.49, A0 1.44 | 934 | 1368 | 103 | 98 | 122.6 | 32.0 |
| ff_n40C_1v95 | 0.456 | S1 9.88, S0 10.31, A3 1.56, A2 1.51, A1 1.56, A0 1.51 | 458 | 650 | 70 | 51 | 174.0 | 48.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
