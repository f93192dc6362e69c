# PCell sweep case: pfet_01v8_lvt_nf4_w5_l0.35
dict create devices {
  {name M1 flavour pfet_01v8_lvt W 5 L 0.35 nf 4 gate top nets {D d G g S s B b}}
}
