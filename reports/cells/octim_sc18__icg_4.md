# octim_sc18__icg_4

Function: `GCLK = CLK & en, en = GATE latched while CLK = 0`  
Inputs: CLK, GATE; outputs: GCLK; power: VPWR, VGND, VPB, VNB  
Area: 87.2712 um2 (14.26 x 6.12 um)  
Layout: `build/png/octim_sc18__icg_4.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.356 | CLK 7.53, GATE 2.81 | 196 | 236 | 65 | 61 | 31.4 | 31.2 |
| ss_100C_1v60 | 6.928 | CLK 7.46, GATE 2.77 | 294 | 325 | 92 | 85 | 25.5 | 24.5 |
| ff_n40C_1v95 | 0.377 | CLK 7.59, GATE 2.83 | 144 | 181 | 51 | 48 | 36.1 | 37.1 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
