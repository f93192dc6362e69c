# octim_sc18__mux4tg_16

Function: `X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)`  
Inputs: S1, S0, A3, A2, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 92.9016 um2 (15.18 x 6.12 um)  
Layout: `build/png/octim_sc18__mux4tg_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 3.258 | S1 4.94, S0 6.96, A3 9.08, A2 9.03, A1 10.05, A0 9.90 | 514 | 506 | 87 | 77 | 258.6 | -11.2 |
| ss_100C_1v60 | 15.144 | S1 4.86, S0 6.83, A3 9.25, A2 9.21, A1 10.23, A0 10.08 | 780 | 735 | 124 | 107 | 205.1 | -12.0 |
| ff_n40C_1v95 | 0.984 | S1 4.99, S0 7.04, A3 8.88, A2 8.83, A1 9.86, A0 9.70 | 373 | 396 | 68 | 64 | 308.1 | 0.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
