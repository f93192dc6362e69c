# Shared Magic batch steps of the harness: a fresh cell, full DRC count, LVS extraction, GDS.

# start a new empty edit cell named name
proc new_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
}

# run Magic's full DRC on the loaded top cell; returns {count {rule count ...}}
proc drc_full_count {} {
    drc style drc(full)
    select top cell
    expand
    drc check
    drc catchup
    set n 0; set rules {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        dict incr rules $why [llength $boxes]
    }
    return [list $n $rules]
}

# write the DRC result of a cell to drc_magic.txt: first line "magic_drc N", then one line per rule
proc write_drc {cell res} {
    set f [open drc_magic.txt w]
    puts $f "magic_drc [lindex $res 0]"
    foreach {why n} [lindex $res 1] { puts $f "$n\t$why" }
    close $f
}

# extract the loaded cell into cell.spice (LVS netlist, no parasitics), in the current folder
proc extract_lvs {cell} {
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}

# save, DRC, extract and write GDS of the loaded cell into the current folder
proc save_drc_extract {cell} {
    save $cell
    write_drc $cell [drc_full_count]
    extract_lvs $cell
    gds write $cell.gds
}

# extract the loaded cell with parasitic capacitance (coupling included, no R) into
# cell_pex.spice, .ext files under pex/; the same for our cells and the kit's
proc extract_pex {cell} {
    file mkdir pex
    extract path pex
    extract do capacitance
    extract do coupling
    extract all
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -p pex -o ${cell}_pex.spice
}

# a mutant's working copy: copy a built cell's .mag into out, cd there and load it; returns the cell
proc mutant_copy {src out} {
    set cell [file rootname [file tail $src]]
    file mkdir $out
    file copy -force $src $out/$cell.mag
    cd $out
    load $cell
    return $cell
}
