# octim_sc18__decap_8

Function: none (decap cell)  
Inputs: none; outputs: none; power: VPWR, VGND, VPB, VNB  
Area: 22.5216 um2 (3.68 x 6.12 um)  
Layout: `build/png/octim_sc18__decap_8.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.000 | - | 0 | 0 | 0 | 0 | 0.0 | 0.0 |
| ss_100C_1v60 | 0.000 | - | 0 | 0 | 0 | 0 | 0.0 | 0.0 |
| ff_n40C_1v95 | 0.000 | - | 0 | 0 | 0 | 0 | 0.0 | 0.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
