# octim_sc18__dlatn_1

Function: `Q = D while GATE_N = 0, held while GATE_N = 1`  
Inputs: D, GATE_N; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 81.6408 um2 (13.34 x 6.12 um)  
Layout: `build/png/octim_sc18__dlatn_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.835 | D 2.46, GATE_N 1.49 | 333 | 378 | 83 | 76 | 27.0 | 34.6 |
| ss_100C_1v60 | 4.729 | D 2.42, GATE_N 1.45 | 494 | 542 | 119 | 103 | 22.0 | 26.1 |
| ff_n40C_1v95 | 0.190 | D 2.48, GATE_N 1.52 | 252 | 283 | 67 | 60 | 31.4 | 43.3 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
