# PCell sweep case: nfet_01v8_guard_nf2
dict create devices {
  {name M1 flavour nfet_01v8 W 1 L 0.15 nf 2 gate top guard 1 nets {D d G g S s B b}}
}
