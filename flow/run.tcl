# Place and route a block of octim_sc18 cells with OpenROAD (plain script, one step after the
# other). env: OCTIM_ROOT, DESIGN (folder under flow/designs), OUT (build folder), CORE_UM, THREADS
set root $::env(OCTIM_ROOT)
set design $::env(DESIGN)
set out $::env(OUT)
source $root/template/template.tcl
set t [octim_template]
file mkdir $out
# place-and-route settings: free sites each side of a placed cell (room for its neighbours' pin
# access; released before check_placement, where the fixed taps abut the wide cells), signal
# routing layers, and the share of met1 global routing leaves to the cells' own met1 and pin access
set pr {pad_sites 1 layers met1-met5 met1_adjust 0.8}
# the process CPU seconds so far (user + system, Linux /proc), one "OCTIM cpu STEP S" line per step
proc cpu_mark {step} {
    if {[catch {open /proc/self/stat} f]} return
    set s [read $f]; close $f
    set s [string range $s [expr {[string last ")" $s] + 2}] end]
    puts "OCTIM cpu $step [format %.2f [expr {([lindex $s 11] + [lindex $s 12]) / 100.0}]]"
}
read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $root/lib/octim_sc18.lef
read_liberty $root/lib/octim_sc18__tt_025C_1v80.lib
read_verilog $::env(SRC)/$design.v
link_design $design
read_sdc $::env(SRC)/$design.sdc
# core side from the cells' area and the target utilisation, rounded up to whole rows
set area 0.0
foreach i [[ord::get_db_block] getInsts] {
    set m [$i getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
}
set row [dict get $t height]
# (cells wider than the tap pitch: flow/platform/wide_cells.tcl; the core holds the widest, its two
# taps and a tap pitch of room)
source $root/flow/platform/wide_cells.tcl
set c [expr {ceil(max(sqrt($area / $::env(UTIL)), [wide_max_um $t] + [dict get $t tap_pitch]) / $row) * $row}]
puts "OCTIM cell_area_um2 [format %.1f $area]"
set m 10.0
initialize_floorplan -site [dict get $t site] -die_area [list 0 0 [expr {$c + 2 * $m}] [expr {$c + 2 * $m}]] \
    -core_area [list $m $m [expr {$c + $m}] [expr {$c + $m}]]
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
wide_place $t
source $root/flow/platform/tapcell.tcl
wide_taps $t
source $root/flow/platform/pdn.tcl
pdngen
place_pins -hor_layers met3 -ver_layers met2
cpu_mark floorplan
set_placement_padding -global -left [dict get $pr pad_sites] -right [dict get $pr pad_sites]
global_placement -density 0.6
detailed_placement
set_placement_padding -global -left 0 -right 0
check_placement
set fills [lsort [lmap m [get_lib_cells octim_sc18__fill_*] {get_name $m}]]
filler_placement $fills
cpu_mark place
set_routing_layers -signal [dict get $pr layers]
set_global_routing_layer_adjustment met1 [dict get $pr met1_adjust]
global_route
cpu_mark global_route
set_thread_count $::env(THREADS)
detailed_route -output_drc $out/route_drc.rpt
cpu_mark detailed_route
write_def $out/$design.def
write_verilog -include_pwr_gnd $out/${design}_pwr.v
write_verilog $out/$design.v
puts "route done"
# parasitics of the routed wires (OpenRCX with the kit platform's sky130 rules) for OpenSTA (flow/sta.tcl)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $out/$design.spef
cpu_mark rcx
set core [ord::get_db_core]
puts "OCTIM core_area_um2 [format %.1f [expr {[$core dx] * [$core dy] / 1e6}]]"
puts "OCTIM utilization [format %.3f [rsz::utilization]]"
