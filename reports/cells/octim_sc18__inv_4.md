# octim_sc18__inv_4

Function: `Y = !A`  
Inputs: A; outputs: Y; power: VPWR, VGND, VPB, VNB  
Area: 11.2608 um2 (1.84 x 6.12 um)  
Layout: `build/png/octim_sc18__inv_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.613 | A 7.69 | 82 | 61 | 64 | 42 | 20.8 | 0.0 |
| ss_100C_1v60 | 2.985 | A 7.56 | 96 | 82 | 76 | 50 | 17.1 | 0.0 |
| ff_n40C_1v95 | 0.168 | A 7.81 | 73 | 45 | 60 | 38 | 24.2 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
