# OpenROAD repair_design on a mapped netlist (checks/synth): floorplan, random-free global
# placement, placement parasitics, max fanout 4, then repair_design; counts the data buffers
# before and after. env: OCTIM_ROOT, TOP, NET (mapped Verilog), LIB, MUTANT (1: buffers dont_use)
set root $::env(OCTIM_ROOT)
source $root/template/template.tcl
set t [octim_template]
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef [expr {[info exists ::env(LEF)] ? $::env(LEF) : "$root/lib/octim_sc18.lef"}]
read_liberty $::env(LIB)
read_verilog $::env(NET)
link_design $::env(TOP)
initialize_floorplan -site [dict get $t site] -utilization 40 -aspect_ratio 1 -core_space 5
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
estimate_parasitics -placement
# the clock cells are no data buffers; the mutant takes the data buffers away too
set_dont_use [get_lib_cells octim_sc18__clk*]
set_dont_use [get_lib_cells octim_sc18__mux*]
if {$::env(MUTANT)} { set_dont_use [get_lib_cells octim_sc18__buf_*] }
# count instances of the data buffers
proc nbuf {} {
    set n 0
    foreach i [[ord::get_db_block] getInsts] { if {[string match octim_sc18__buf_* [[$i getMaster] getName]]} { incr n } }
    return $n
}
set b0 [nbuf]
set_max_fanout 4 [current_design]
repair_design
set b1 [nbuf]
puts "OCTIM buffers_before $b0"
puts "OCTIM buffers_after $b1"
