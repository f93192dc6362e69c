# OpenROAD on ORFS's final gcd database: the antenna check on the routed wires, the Verilog with
# power pins for LVS, and the counts reports/gcd.md lists. Prints OCTIM lines.
# env: RESULTS (ORFS results folder), OUT (where gcd_pwr.v goes)
read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]
# antenna: OpenROAD's checker on the final routing (0 net and 0 pin violations wanted)
set nv [check_antennas]
puts "OCTIM antenna_nets $nv"
set core [$block getCoreArea]
puts "OCTIM core_area_um2 [format %.1f [expr {[$core dx] * [$core dy] / 1e6}]]"
set die [$block getDieArea]
puts "OCTIM die_area_um2 [format %.1f [expr {[$die dx] * [$die dy] / 1e6}]]"
# instances by role; CTS buffers are the clock-tree cells that CTS inserted (named clkbuf_*)
set std 0.0; set n 0; set cts 0; set ctsarea 0.0
foreach i [$block getInsts] {
    set m [$i getMaster]
    if {[$m getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL} || [string match *fill* [$m getName]] || [string match *tap* [$m getName]]} { continue }
    incr n
    set a [expr {[$m getWidth] * [$m getHeight] / 1e6}]
    set std [expr {$std + $a}]
    if {[string match clkbuf_* [$i getName]]} { incr cts; set ctsarea [expr {$ctsarea + $a}] }
}
puts "OCTIM cells $n"
puts "OCTIM cell_area_um2 [format %.1f $std]"
puts "OCTIM cts_buffers $cts"
puts "OCTIM cts_buffer_area_um2 [format %.1f $ctsarea]"
write_verilog -include_pwr_gnd $::env(OUT)/gcd_pwr.v
