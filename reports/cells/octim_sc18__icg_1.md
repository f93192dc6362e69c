# octim_sc18__icg_1

Function: `GCLK = CLK & en, en = GATE latched while CLK = 0`  
Inputs: CLK, GATE; outputs: GCLK; power: VPWR, VGND, VPB, VNB  
Area: 92.9016 um2 (15.18 x 6.12 um)  
Layout: `build/png/octim_sc18__icg_1.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.801 | CLK 2.95, GATE 1.96 | 166 | 221 | 66 | 63 | 13.2 | 13.6 |
| ss_100C_1v60 | 4.614 | CLK 2.87, GATE 1.93 | 257 | 307 | 91 | 91 | 10.7 | 10.8 |
| ff_n40C_1v95 | 0.177 | CLK 3.00, GATE 1.98 | 123 | 168 | 55 | 49 | 15.0 | 16.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
