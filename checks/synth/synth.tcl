# Synthesis check of a combinational design written in tests/cases/synth: Yosys maps it with
# `abc -liberty` on our Liberty (clock cells left out: data logic only), then a SAT miter proves the
# mapped netlist (with the cells' Verilog models) equivalent to the RTL; a mutant netlist (one cell
# swapped for another of the same pins: NAND2<->NOR2, AND2<->OR2, AOI21<->OAI21) must fail the proof.
# Prints result lines. usage: tclsh synth.tcl TOP RTL.v LIB MODELS.v OUTDIR
lassign $argv top rtl lib models out
file mkdir $out
# cells ABC must not use for data logic: the clock cells and the clock muxes
set dont_use {octim_sc18__clk* octim_sc18__mux*}

# run a yosys script file; returns {exit-code log}
proc yosys_run {name script} {
    global out
    set ys [file join $out $name.ys]
    set f [open $ys w]; puts $f $script; close $f
    set rc [catch {exec yosys -q -l [file join $out $name.log] -s $ys 2>@1} msg]
    set f [open [file join $out $name.log]]; set log [read $f]; close $f
    return [list $rc $log]
}

# 1. map: generic synthesis, ABC onto the Liberty, constants on tie cells, nothing generic left
set mapped [file join $out $top.mapped.v]
set du [join [lmap c $dont_use {string cat "-dont_use " $c}] " "]
lassign [yosys_run map "read_verilog $rtl
synth -flatten -top $top
abc -liberty $lib $du
hilomap -singleton -hicell octim_sc18__tiehi_1 HI -locell octim_sc18__tielo_1 LO
opt_clean -purge
select -assert-none t:\$_*
tee -o [file join $out stat.txt] stat -liberty $lib
write_verilog -noattr -noexpr $mapped"] rc log
if {$rc || ![file exists $mapped]} {
    puts "FAIL synth_map $top: yosys/abc failed: [string range [lindex [regexp -all -inline -line {^.*(?:ERROR|Assert|assert).*$} $log] 0] 0 200] (see $out/map.log)"
    exit 0
}
set f [open [file join $out stat.txt]]; set st [read $f]; close $f
regexp -line {^\s*(\d+)\s+\S+\s+cells$} $st -> ncells
regexp -line {Chip area for (?:top )?module.*: ([0-9.]+)} $st -> area
set used [lsort -unique [regexp -all -inline {octim_sc18__\w+} $st]]
puts "PASS synth_map $top: abc -liberty mapped $ncells cells, area $area um2, [llength $used] cell types ([join $used { }])"

# 2. equivalence: gold = RTL, gate = mapped netlist over the cells' models; SAT proof of the miter
proc equiv {gate} {
    global top rtl models
    return [yosys_run equiv_[file rootname [file tail $gate]] "read_verilog $rtl
prep -flatten -top $top
rename $top gold
design -stash gold
read_verilog $models
read_verilog $gate
prep -flatten -top $top
rename $top gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts miter"]
}
lassign [equiv $mapped] rc log
if {!$rc && [string match "*SUCCESS!*" $log]} {
    puts "PASS synth_equiv $top: SAT proves the mapped netlist equal to the RTL (miter, every output)"
} else {
    puts "FAIL synth_equiv $top: the proof failed (see $out/equiv_*.log)"
}

# 3. mutant: the first instance of a swappable cell takes its partner's type; the proof must fail
set f [open $mapped]; set net [read $f]; close $f
set swap {nand2_1 nor2_1 nor2_1 nand2_1 nand2_2 nor2_2 nor2_2 nand2_2 and2_1 or2_1 or2_1 and2_1 aoi21_1 oai21_1 oai21_1 aoi21_1}
if {![regexp -indices {octim_sc18__(nand2_1|nor2_1|nand2_2|nor2_2|and2_1|or2_1|aoi21_1|oai21_1)\M} $net m sub]} {
    puts "FAIL mutant_synth_equiv $top: no swappable cell in the mapped netlist"; exit 0
}
set old [string range $net {*}$sub]
set mut [file join $out $top.mutant.v]
set f [open $mut w]; puts -nonewline $f [string replace $net {*}$sub [dict get $swap $old]]; close $f
lassign [equiv $mut] rc log
if {$rc && [string match "*proof did fail*" $log]} {
    puts "PASS mutant_synth_equiv $top: $old -> [dict get $swap $old] caught (the SAT proof fails)"
} else {
    puts "FAIL mutant_synth_equiv $top: $old -> [dict get $swap $old] not caught"
}
