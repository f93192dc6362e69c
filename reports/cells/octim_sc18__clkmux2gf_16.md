# octim_sc18__clkmux2gf_16

Function: `CLK = CLK0 & s0b | CLK1 & s1b (glitch-free switch on SEL)`  
Inputs: CLK0, CLK1, SEL, RESET_B; outputs: CLK; power: VPWR, VGND  
Area: 751.6584 um2 (122.82 x 6.12 um)  
Layout: `build/png/octim_sc18__clkmux2gf_16.png` (made by `make`, not committed)

| corner | leakage nW | input capacitance fF | cell_rise ps | cell_fall ps | rise_tr ps | fall_tr ps | rise energy fJ | fall energy fJ |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7.993 | CLK0 14.46, CLK1 13.56, SEL 10.84, RESET_B 50.12 | 393 | 447 | 87 | 72 | 258.5 | 61.0 |
| ss_100C_1v60 | 41.317 | CLK0 14.35, CLK1 13.43, SEL 10.81, RESET_B 56.03 | 577 | 615 | 111 | 102 | 206.5 | 48.1 |
| ff_n40C_1v95 | 2.291 | CLK0 14.57, CLK1 13.66, SEL 10.91, RESET_B 53.38 | 295 | 355 | 75 | 56 | 301.2 | 71.0 |

Figures at 0.1 ns input slew and the rated load, worst arc; see lib/ for the full tables.
