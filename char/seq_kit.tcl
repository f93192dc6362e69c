# The kit cells the sequential benches run on (comparison, validation of the characteriser): the
# spec each would have as one of our cells (keys as in cells/octim_sc18__dffr_1/spec.tcl), and
# the one of ours each is compared with.
set octim_seq_kit {
    sky130_fd_sc_hd__dfrtp_1  {ours octim_sc18__dffr_1  spec {kind seq seq ff drive 1 load_ff 5 inputs {CLK D RESET_B} outputs {Q} clock CLK edge rise data D reset RESET_B
        liberty {ff {IQ IQN} next_state D clocked_on CLK clear !RESET_B out {Q IQ}}}}
    sky130_fd_sc_hd__dfrtn_1  {ours octim_sc18__dffnr_1 spec {kind seq seq ff drive 1 load_ff 5 inputs {CLK_N D RESET_B} outputs {Q} clock CLK_N edge fall data D reset RESET_B
        liberty {ff {IQ IQN} next_state D clocked_on !CLK_N clear !RESET_B out {Q IQ}}}}
    sky130_fd_sc_hd__dlxtn_1  {ours octim_sc18__dlatn_1 spec {kind seq seq latch drive 1 load_ff 5 inputs {D GATE_N} outputs {Q} clock GATE_N edge rise data D reset none
        liberty {latch {IQ IQN} data_in D enable !GATE_N out {Q IQ}}}}
    sky130_fd_sc_hd__dlclkp_1 {ours octim_sc18__icg_1   spec {kind seq seq icg drive 1 load_ff 5 inputs {CLK GATE} outputs {GCLK} clock CLK edge rise data GATE reset none
        liberty {latch {IQ IQN} data_in GATE enable !CLK icg latch_posedge out {GCLK {CLK & IQ}}}}}
    sky130_fd_sc_hd__dfxtp_1  {ours octim_sc18__dff_1   spec {kind seq seq ff drive 1 load_ff 5 inputs {CLK D} outputs {Q} clock CLK edge rise data D reset none
        liberty {ff {IQ IQN} next_state D clocked_on CLK out {Q IQ}}}}
}
# the condition of the comparison (reports/seq_vs_kit.md): clock and data slew (ns), output load (pF)
set octim_seq_cmp {slew 0.1 load 0.005}
# spec, netlist and area (um2) of a subject: one of our cells (cells/<cell>/spec.tcl, build/cells)
# or a kit cell above (build/kit, area from the kit LEF)
proc seq_subject {root cell} {
    global octim_seq_kit
    if {[dict exists $octim_seq_kit $cell]} {
        set net [file join $root build kit $cell ${cell}_pex.spice]
        set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        set f [open $lef]; set t [read $f]; close $f
        if {![regexp "MACRO $cell\\n.*?SIZE (\\S+) BY (\\S+)" $t -> w h]} { return -code error "seq_kit: $cell has no SIZE in $lef" }
        return [list [dict get $octim_seq_kit $cell spec] $net [expr {$w * $h}]]
    }
    set spec [source [file join $root cells $cell spec.tcl]]
    set f [open [file join $root build cells $cell $cell.mag]]; set m [read $f]; close $f
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $m -> w h]} { return -code error "seq_kit: no FIXED_BBOX in build/cells/$cell/$cell.mag" }
    return [list $spec [file join $root build cells $cell ${cell}_pex.spice] [expr {$w * 0.005 * $h * 0.005}]]
}
