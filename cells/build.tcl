# Magic batch: build one cell from its layout Tcl, then write everything the checks read:
#   <cell>.mag, <cell>.gds, <cell>.spice (LVS netlist), <cell>_pex.spice (C-extracted, for ngspice),
#   <cell>_tt.mag/.gds (the cell between two tap cells) and drc_magic.txt (full DRC of that).
# env: OCTIM_ROOT, OCTIM_CELL (name), OCTIM_OUT (folder).
set root $::env(OCTIM_ROOT)
source $root/pcells/pcells.tcl
source $root/pcells/stdcell.tcl
# cell-family layout procs (pcells/sc_<family>.tcl), one file per family
foreach f [lsort [glob -nocomplain $root/pcells/sc_*.tcl]] { source $f }
source $root/pcells/magic_util.tcl
set cell $::env(OCTIM_CELL)
set out $::env(OCTIM_OUT)
file mkdir $out/pex $out/lvs
cd $out
set T [octim_template]
set tap [dict get $T tap_cell]

# draw a cell from its folder's layout script (the tap cell too, for the wrapper), save it
proc build {name} {
    global root width
    set ctx [source $root/cells/$name/$name.tcl]
    set width($name) [dict get $ctx w]
    save $name
}
build $cell
# C-extracted netlist for simulation (coupling included; no R: see cells/README.md)
load $cell
extract_pex $cell
# LVS netlist
extract path lvs
extract all
ext2spice lvs
ext2spice -p lvs -o $cell.spice
gds write $cell.gds
# the LEF view, pins from the layout's ports, class from the cell's spec
set kind [dict get [source $root/cells/$cell/spec.tcl] kind]
set class CORE
if {$kind eq "tap"} { set class "CORE WELLTAP" }
if {$kind eq "fill"} { set class "CORE SPACER" }
if {$kind eq "decap"} { set class "CORE SPACER" }
if {$kind eq "diode"} { set class "CORE ANTENNACELL" }
if {$kind eq "tie"} { set class [expr {[string match *tiehi* $cell] ? "CORE TIEHIGH" : "CORE TIELOW"}] }
load $cell
property LEFclass $class
property LEFsite [dict get $T site]
property LEFsymmetry "X Y"
lef write $cell.lef

# the cell between two tap cells, abutted, for full DRC (latch-up and tap rules need the taps)
if {$cell ne $tap} { build $tap }
set wrap ${cell}_tt
new_cell $wrap
set x 0
foreach c [list $tap $cell $tap] {
    set xu [format %.3fum [expr {$x / 1000.0}]]
    box values $xu 0um $xu 0um
    getcell $c
    set x [expr {$x + $width($c)}]
}
save $wrap
write_drc $wrap [drc_full_count]
gds write $wrap.gds
quit -noprompt
