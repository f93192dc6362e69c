# PCell sweep case: pfet_01v8_hvt_guard_nf2
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 1 L 0.15 nf 2 gate top guard 1 nets {D d G g S s B b}}
}
