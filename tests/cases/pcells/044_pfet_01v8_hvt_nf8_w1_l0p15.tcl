# PCell sweep case: pfet_01v8_hvt_nf8_w1_l0.15
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 1 L 0.15 nf 8 gate top nets {D d G g S s B b}}
}
