# Writes the PCell sweep cases (NNN_<what>.tcl) of this folder. Run once with tclsh when the
# sweep changes; the case files are the committed test inputs, this script only says how they were chosen.
set here [file dirname [info script]]
set n 0
# write one case file from a list of device dicts
proc case {what devs} {
    global n here
    incr n
    set f [open [file join $here [format %03d_%s.tcl $n [string map {. p} $what]]] w]
    puts $f "# PCell sweep case: $what"
    puts $f "dict create devices {"
    foreach d $devs { puts $f "  {$d}" }
    puts $f "}"
    close $f
}
# one device dict with nets named after its terminals
proc dev {name fl W L nf args} {
    set d [list name $name flavour $fl W $W L $L nf $nf gate top]
    foreach {k v} $args { dict set d $k $v }
    if {![dict exists $d nets]} { dict set d nets {D d G g S s B b} }
    return $d
}
foreach fl {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_hvt} {
    # nf 1 2 3 4 8 against W min/1/5 and L 0.15/0.5
    foreach {nf W L} {1 0.42 0.15  2 1 0.5  3 5 0.15  4 0.42 0.5  8 1 0.15} {
        case ${fl}_nf${nf}_w${W}_l${L} [list [dev M1 $fl $W $L $nf]]
    }
    case ${fl}_guard_nf2 [list [dev M1 $fl 1 0.15 2 guard 1]]
    case ${fl}_guard_w5_l0.5 [list [dev M1 $fl 5 0.5 1 guard 1]]
    case ${fl}_tapright [list [dev M1 $fl 0.42 0.15 1 tap right]]
    case ${fl}_gatebottom_nf3 [list [dev M1 $fl 1 0.15 3 gate bottom]]
    case ${fl}_gatenone [list [dev M1 $fl 1 0.15 1 gate none]]
    case ${fl}_shared [list [dev M1 $fl 1 0.15 1 share right nets {D x G g1 S s B b}] \
                             [dev M2 $fl 1 0.15 1 gate bottom share left nets {D d G g2 S x B b}]]
    case ${fl}_stack_s_met1 [list [dev M1 $fl 1 0.15 2 stack {term S to met1}]]
    case ${fl}_stack_d_met2 [list [dev M1 $fl 0.42 0.15 1 gate bottom stack {term D to met2}]]
}
# the fifth flavour (GDI cell): L from its own minimum
foreach {nf W L} {1 0.42 0.35  2 1 0.5  4 5 0.35} {
    case pfet_01v8_lvt_nf${nf}_w${W}_l${L} [list [dev M1 pfet_01v8_lvt $W $L $nf]]
}
case pfet_01v8_lvt_guard [list [dev M1 pfet_01v8_lvt 1 0.35 2 guard 1]]
puts "$n cases"
