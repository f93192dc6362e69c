# octim_sc18__icg_1

Function: `GCLK = CLK & en, en = GATE latched while CLK = 0`  
Inputs: CLK, GATE; outputs: GCLK; power: VPWR, VGND, VPB, VNB  
Area: 84.4560 um2 (13.80 x 6.12 um)  
Layout: `build/png/octim_sc18__icg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.612 | CLK 7.18, GATE 2.81 | 158 | 211 | 57 | 57 | 12.5 | 15.2 |
| ss_100C_1v60 | 3.503 | CLK 7.11, GATE 2.77 | 249 | 300 | 81 | 82 | 10.1 | 12.3 |
| ff_n40C_1v95 | 0.141 | CLK 7.24, GATE 2.84 | 115 | 158 | 48 | 43 | 13.5 | 17.4 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
