# octim_sc18__mux2ci_8

Function: `X = S ? A1 : A0`  
Inputs: S, A1, A0; outputs: X; power: VPWR, VGND, VPB, VNB  
Area: 53.4888 um2 (8.74 x 6.12 um)  
Layout: `build/png/octim_sc18__mux2ci_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.601 | S 3.93, A1 1.64, A0 1.61 | 463 | 633 | 111 | 141 | 74.9 | 75.8 |
| ss_100C_1v60 | 7.750 | S 3.88, A1 1.61, A0 1.58 | 713 | 910 | 168 | 195 | 60.8 | 56.6 |
| ff_n40C_1v95 | 0.479 | S 3.97, A1 1.67, A0 1.64 | 340 | 464 | 85 | 109 | 88.5 | 101.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
