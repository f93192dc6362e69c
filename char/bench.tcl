# Shared pieces of every ngspice bench (functional, comparison, swing, characterisation,
# re-simulation): the corners, a readable copy of an extracted netlist, the deck header.
source [file join [file dirname [info script]] corners.tcl]
set octim_bench_dir [file dirname [file normalize [info script]]]

# Every ngspice these benches start uses glibc's baseline (SSE2) code of exp, log, pow, sin...:
# glibc picks an FMA/AVX2 variant on CPUs that have them, whose results differ in the last bit,
# and the adaptive benches carry that to the 4th digit of a Liberty entry (-0.03278 / -0.03290 pJ,
# measured: 63 of 192 cell-corner groups changed with the variants masked here). Masked, the
# same netlist gives the same Liberty on every x86-64 machine (the CI's and a user's); shown by
# char/libm_check.sh in make check.
proc bench_libm_baseline {} {
    # OCTIM_LIBM_FREE: the native variant again, for the mutant of char/libm_check.sh only
    if {[info exists ::env(OCTIM_LIBM_FREE)]} return
    set mask glibc.cpu.hwcaps=-AVX,-AVX2,-FMA,-FMA4,-AVX512F
    if {![info exists ::env(GLIBC_TUNABLES)] || $::env(GLIBC_TUNABLES) eq ""} {
        set ::env(GLIBC_TUNABLES) $mask
    } elseif {[string first $mask $::env(GLIBC_TUNABLES)] < 0} {
        append ::env(GLIBC_TUNABLES) :$mask
    }
}
bench_libm_baseline

# the element lines of a netlist in one canonical order: Magic writes the same devices and
# parasitics in an order that changes from one extraction to the next, and the order of the
# matrix entries moves ngspice's results in the last digits (enough to change a Liberty file).
# Two-terminal R and C get their nodes sorted; every element line is sorted on its text after
# the name and the R/C are renamed in that order (names are referenced nowhere else).
# Magic's parasitic values also move in their last printed digit from one extraction of the same
# layout to the next (0.0561525f / 0.0561524f): each R and C value is kept to 3 significant digits
# (0.5 % at most, far inside what an extraction knows), so two extractions give the same deck and
# the same Liberty (issue 11: a 1e-6 change moved a mux4tg_1 internal-power entry by 1.1 %)
proc bench_round {v} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> m u] || ![string is double -strict $m]} { return $v }
    return "[format %.3g $m]$u"
}
proc bench_canonical {t} {
    set out {}; set els {}
    foreach l [split $t \n] {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> k a b val tail]} {
            set rest "[bench_round $val]$tail"
            lassign [lsort [list $a $b]] a b
            lappend els [list $k "$a $b $rest"]
        } elseif {[regexp {^([XM])(\S*)\s+(.*)$} $l -> k name rest]} {
            lappend els [list $k "$rest" $name]
        } elseif {[regexp {^\.ends} $l]} {
            set n 0
            foreach e [lsort -index 1 [lsort -index 0 $els]] {
                lassign $e k body name
                lappend out [expr {$k in {R C} ? "$k[incr n] $body" : "$k$name $body"}]
            }
            set els {}
            lappend out $l
        } else {
            lappend out $l
        }
    }
    return [join $out \n]
}

# copy a Magic netlist into dir (continuation lines joined, Magic's "**FLOATING" marks dropped:
# ngspice cannot read them; element lines in canonical order); the copy is named after this
# process, as benches of one cell at two corners may share dir. Returns {path ports-of-cell}
proc bench_netlist {src dir cell} {
    set f [open $src]; set t [bench_canonical [regsub -all { \*\*FLOATING} [string map {"\n+" " "} [read $f]] {}]]; close $f
    # Magic writes a diode's area and perimeter in 1e-12 um2 and 1e-6 um even with `ext2spice
    # scale off`; the kit models (.option scale=1.0u) read um2 and um
    set lines {}
    foreach l [split $t \n] {
        if {[regexp {^X\S* .* sky130_fd_pr__diode_\S+ perim=(\S+) area=(\S+)$} $l -> pj ar]} {
            set l [regsub { perim=\S+ area=\S+$} $l [format " perim=%.6g area=%.6g" [expr {$pj * 1e-6}] [expr {$ar * 1e-12}]]]
        }
        lappend lines $l
    }
    set t [join $lines \n]
    file mkdir $dir
    set net [file join $dir [file rootname [file tail $src]].[pid].spice]
    set f [open $net w]; puts -nonewline $f $t; close $f
    if {![regexp -line "^\\.subckt $cell (.*)\$" $t -> ports]} { set ports {} }
    return [list $net $ports]
}

# the simulation netlist of a cell, the one place benches find it: the R+C netlist
# <cell>_pex.spice under build/cells/<cell>/ (a kit cell's under build/kit/<cell>/). OCTIM_NETLIST=c
# picks the C-only reference <cell>_c.spice instead, to measure what R changes (no check sets it).
proc sim_netlist {root cell} {
    set dir [file join $root build [expr {[string match sky130_* $cell] ? "kit" : "cells"}] $cell]
    set k [expr {[info exists ::env(OCTIM_NETLIST)] ? $::env(OCTIM_NETLIST) : "pex"}]
    return [file join $dir ${cell}_$k.spice]
}

# The 1.8 V core transistors our cells and the kit's standard cells use. Their models are the
# kit's, unchanged; the model file of a bench holds only these (bench_models).
set octim_core_fets {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt}

# The model library of a corner for a bench whose netlist uses only the core FETs: the kit's
# section of combined/sky130.lib.spice with models_fet.spice cut to the core FETs' subcircuits
# (every other line of every file as in the kit). ngspice reads the full models_fet.spice in
# ~5 s and this one in ~0.2 s (char/README.md "Speed"); the models and results are the same.
# Written once per corner into build/models (atomic rename: parallel benches may race).
# Returns the path of the file to .include.
proc bench_models {corner} {
    set c [dict get $::octim_corners $corner]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set dir [file join [file dirname $::octim_bench_dir] build models]
    set out [file join $dir [dict get $c lib].spice]
    if {[file exists $out]} { return $out }
    file mkdir $dir
    set fet [file join $dir models_fet_core.spice]
    if {![file exists $fet]} {
        set h [open [file join $kit continuous models_fet.spice]]; set lines [split [read $h] \n]; close $h
        set keep [lmap d $::octim_core_fets {string cat sky130_fd_pr__ $d}]
        set t {}; set insub 0; set k 0
        foreach l $lines {
            if {[regexp {^\.subckt\s+(\S+)} $l -> name]} { set insub 1; set k [expr {$name in $keep}] }
            if {!$insub || $k} { lappend t $l }
            if {[regexp {^\.ends} $l]} { set insub 0 }
        }
        set h [open $fet.[pid] w]; puts -nonewline $h [join $t \n]; close $h
        file rename -force $fet.[pid] $fet
    }
    set h [open [file join $kit sky130.lib.spice]]; set lib [read $h]; close $h
    if {![regexp "\n\\.lib [dict get $c lib]\n(.*?)\n\\.endl" $lib -> sec]} {
        error "bench.tcl: no section '[dict get $c lib]' in $kit/sky130.lib.spice (char/corners.tcl lib)"
    }
    set t {}
    foreach l [split $sec \n] {
        if {[regexp {^\.include\s+(\S+)} $l -> inc]} {
            set l ".include [expr {$inc eq {continuous/models_fet.spice} ? $fet : [file join $kit $inc]}]"
        }
        lappend t $l
    }
    set h [open $out.[pid] w]; puts $h "* [dict get $c lib] models, core FETs only (char/bench.tcl bench_models)\n[join $t \n]"; close $h
    file rename -force $out.[pid] $out
    return $out
}

# The kit's special FETs of its standard-cell layouts (the kit's sequential cells have
# special_nfet_01v8). The kit defines them in combined/corners/<corner>.spice (their own model
# files, included there), which bench_models keeps as it is: a cut model file has them unchanged.
set octim_special_fets {special_nfet_01v8 special_pfet_01v8_hvt}

# models, netlist, temperature and the four supplies of a corner, written to an open deck. A
# netlist with any device other than the core FETs (and the devices in also: a bench that admits
# the special FETs passes $octim_special_fets) gets the kit's whole library.
proc bench_header {f corner net {also {}}} {
    set c [dict get $::octim_corners $corner]
    set vdd [dict get $c vdd]
    set h [open $net]; set t [read $h]; close $h
    set other {}
    foreach d [lsort -unique [regexp -all -inline {sky130_fd_pr__\w+} $t]] {
        if {[string range $d 14 end] ni [concat $::octim_core_fets $also]} { lappend other $d }
    }
    if {[llength $other]} {
        puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $c lib]"
    } else {
        puts $f ".include [bench_models $corner]"
    }
    puts $f ".include $net\n.temp [dict get $c temp]"
    puts $f "Vpwr VPWR 0 $vdd\nVpb VPB 0 $vdd\nVgnd VGND 0 0\nVnb VNB 0 0"
    # KLU as the linear solver: on the R+C netlists Sparse 1.3 spent half of each iteration in
    # factorisation (mux4tg_16 tt: 282 -> 148 CPU-s); tables equal within 1e-4 relative (issue 11)
    puts $f ".option klu"
}
