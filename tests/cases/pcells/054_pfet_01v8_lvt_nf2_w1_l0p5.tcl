# PCell sweep case: pfet_01v8_lvt_nf2_w1_l0.5
dict create devices {
  {name M1 flavour pfet_01v8_lvt W 1 L 0.5 nf 2 gate top nets {D d G g S s B b}}
}
