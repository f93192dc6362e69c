# PCell sweep case: pfet_01v8_lvt_guard
dict create devices {
  {name M1 flavour pfet_01v8_lvt W 1 L 0.35 nf 2 gate top guard 1 nets {D d G g S s B b}}
}
