# PCell sweep case: pfet_01v8_hvt_guard_w5_l0.5
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 5 L 0.5 nf 1 gate top guard 1 nets {D d G g S s B b}}
}
