# PCell sweep case: pfet_01v8_lvt_nf1_w0.42_l0.35
dict create devices {
  {name M1 flavour pfet_01v8_lvt W 0.42 L 0.35 nf 1 gate top nets {D d G g S s B b}}
}
