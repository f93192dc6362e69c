# The kit cells the sequential benches run on (comparison, validation of the characteriser): the
# spec each would have as one of our cells, and the one of ours each is compared with.
set octim_seq_kit {
    sky130_fd_sc_hd__dfrtp_1  {ours octim_sc18__dffr_1  spec {kind seq drive 1 load_ff 5 inputs {CLK D RESET_B} outputs {Q} seq {type ff clock CLK edge rise data D clear RESET_B}}}
    sky130_fd_sc_hd__dfrtn_1  {ours octim_sc18__dffnr_1 spec {kind seq drive 1 load_ff 5 inputs {CLK_N D RESET_B} outputs {Q} seq {type ff clock CLK_N edge fall data D clear RESET_B}}}
    sky130_fd_sc_hd__dlxtn_1  {ours octim_sc18__dlatn_1 spec {kind seq drive 1 load_ff 5 inputs {D GATE_N} outputs {Q} seq {type latch clock GATE_N level 0 data D}}}
    sky130_fd_sc_hd__dlclkp_1 {ours octim_sc18__icg_1   spec {kind seq drive 1 load_ff 5 inputs {CLK GATE} outputs {GCLK} seq {type icg clock CLK data GATE}}}
    sky130_fd_sc_hd__dfxtp_1  {ours octim_sc18__dff_1   spec {kind seq drive 1 load_ff 5 inputs {CLK D} outputs {Q} seq {type ff clock CLK edge rise data D}}}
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
