# octim_sc18__dlatn_1

Function: `Q = D while GATE_N = 0, held while GATE_N = 1`  
Inputs: D, GATE_N; outputs: Q; power: VPWR, VGND, VPB, VNB  
Area: 81.6408 um2 (13.34 x 6.12 um)  
Layout: `build/png/octim_sc18__dlatn_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.835 | D 2.44, GATE_N 1.49 | 301 | 342 | 72 | 64 | 27.0 | 33.8 |
| ss_100C_1v60 | 4.729 | D 2.41, GATE_N 1.46 | 457 | 501 | 107 | 89 | 22.0 | 25.7 |
| ff_n40C_1v95 | 0.190 | D 2.47, GATE_N 1.52 | 223 | 251 | 57 | 49 | 31.1 | 41.5 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
