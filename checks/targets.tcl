# The one list of the library's targets. One row per figure: id, figure, condition, goal
# (comparison and value), unit, and how it is measured (the step that writes the measured value to
# build/measured/<id>, one number per file). `make check` ends with every row not met
# (checks/unmet.tcl); a row with no measured value is not met. `make release` refuses while any
# row is not met. Add a row here when an issue names a target; never drop one to pass.
set octim_targets {
  {id e_mux2i_1        figure "mux2i_1 E = E_int + E_drv"        cond "tt, 10 fF, 4 ns period"      goal {<= 19.5}  unit fJ  how "make compare (checks/sim/compare_report.tcl)"}
  {id dly_mux2i_1      figure "mux2i_1 worst delay / mux2_1's"   cond "tt and ss, 10 fF"             goal {<= 1.0}   unit x   how "make compare"}
  {id slew_mux2i_1     figure "mux2i_1 output slew"              cond "tt, 10 fF"                    goal {<= 420}   unit ps  how "make compare"}
  {id cin_d_mux2i_1    figure "mux2i_1 data Cin"                 cond "tt"                           goal {<= 2.0}   unit fF  how "make compare"}
  {id e_mux2_1         figure "best non-inverting mux2 drive 1 E" cond "tt, 10 fF, edges no slower than mux2_1, slew <= 184 ps" goal {<= 25} unit fJ how "make compare"}
  {id e_mux4_1         figure "mux4 drive 1 E"                   cond "tt, 10 fF, delay no worse than mux4_1" goal {<= 32} unit fJ how "make compare"}
  {id e_clkbuf_16      figure "clkbuf_16 E"                      cond "tt, 50 fF, delay <= 138/163 ps, slew <= 77/63 ps" goal {<= 165} unit fJ how "make compare"}
  {id e_mux2_16        figure "mux2 drive 16 E (any style)"      cond "tt, 50 fF, delay and slew no worse than mux2_1 -> clkbuf_16" goal {<= 195} unit fJ how "make compare"}
  {id cin_s_mux2_1     figure "select Cin, best mux2 drive 1"    cond "tt"                           goal {<= 2.0}   unit fF  how "make compare"}
  {id cin_d_mux2_1     figure "data Cin, best mux2 drive 1"      cond "tt"                           goal {<= 1.5}   unit fF  how "make compare"}
  {id dcd_clock        figure "worst duty-cycle distortion |tpd_r - tpd_f| / mean, every clock cell" cond "tt, rated load" goal {<= 15} unit % how "make compare"}
  {id area_mux2_1      figure "largest drive-1 mux2 area"        cond "LEF SIZE"                     goal {<= 16.9}  unit um2 how "make compare"}
  {id char_delay_med   figure "characteriser vs kit Liberty: delay/transition median |err|, worst cell" cond "kit cells, tt/ss/ff" goal {<= 3} unit % how "reports/char_vs_kit.md"}
  {id char_delay_worst figure "characteriser vs kit Liberty: delay/transition worst |err|" cond "kit index region up to max_capacitance" goal {<= 8} unit % how "reports/char_vs_kit.md"}
  {id char_cap         figure "characteriser vs kit Liberty: pin capacitance worst |err|" cond "tt/ss/ff" goal {<= 5} unit % how "reports/char_vs_kit.md"}
  {id char_power_med   figure "characteriser vs kit Liberty: internal power median |err|, worst cell" cond "tt/ss/ff" goal {<= 10} unit % how "reports/char_vs_kit.md"}
  {id seq_clk_cin      figure "flops/latches/ICG: CLK Cin / kit's, worst cell" cond "tt" goal {<= 0.8} unit x how "reports/seq_vs_kit.md"}
  {id seq_clk_energy   figure "flops/latches/ICG: clock energy with D static / kit's, worst cell" cond "tt, no worse clock->Q" goal {<= 0.8} unit x how "reports/seq_vs_kit.md"}
  {id gf_sweep_cpu     figure "clkmux2gf_1 switch sweep (200 SEL phases) ngspice CPU, worst corner" cond "tt/ss/ff, C-extracted netlist" goal {<= 90} unit s how "reports/clkmux_gf.md (checks/gf/gf.mk)"}
  {id gf_energy_vs_kit figure "clkmux2gf_{1,4,16} energy per output period / the same function from kit cells (4x dfrtp_1 + 2x dlclkp_1 + or2 + clkbuf, + 2 nor3_1 + inv_1 glue), worst drive and clock" cond "tt, both clocks running, load 5 fF x drive" goal {<= 1.0} unit x how "reports/clkmux_gf.md (char/kit_gf.tcl)"}
  {id gf_check_cpu     figure "CPU the clkmux2gf cells add to make check (build, DRC, LVS, char, resim, formal, sweeps, mutants, kit bench)" cond "all drives and corners" goal {<= 600} unit s how "checks/gf/cpu.tcl from build/times/log"}
  {id seq_cpu          figure "CPU of the sequential part of make + make check (seq char at every corner, their sims, kit benches, seq checks)" cond "build/times/log, last run of each target" goal {<= 900} unit s how "checks/seq/seq_cpu.tcl"}
  {id gcd_fmax         figure "gcd fmax on octim_sc18 / on sky130hd" cond "tt, same ORFS run" goal {>= 1.0} unit x how "reports/gcd.md"}
  {id gcd_clkpower     figure "gcd clock-network power on octim_sc18 / on sky130hd" cond "tt, same activity" goal {<= 0.8} unit x how "reports/gcd.md"}
  {id ci_2core         figure "make check from a clean clone, 2 cores" cond "taskset -c 0,1" goal {<= 45} unit min how "reports/runtime.md (measured by hand, written to build/measured by .ci/run)"}
  {id ci_2core_cpu     figure "make check's recipe CPU seconds over 2 cores (a lower bound of the 2-core time, on any machine)" cond "every .ci/run, build/times/log" goal {<= 60} unit min how ".ci/run"}
  {id make_2core       figure "make (every view) from a clean clone, 2 cores" cond "taskset -c 0,1, make -j2" goal {<= 15} unit min how "checks/timing/measure.sh make (by hand; reports/runtime.md)"}
  {id edit_recheck     figure "re-check after a one-cell edit, 2 cores" cond "a drive-1 cell's layout moved, then taskset -c 0,1 make -j2 check" goal {<= 3} unit min how "checks/timing/measure.sh edit (by hand; reports/runtime.md)"}
}
