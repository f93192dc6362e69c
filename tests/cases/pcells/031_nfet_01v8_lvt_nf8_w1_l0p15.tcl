# PCell sweep case: nfet_01v8_lvt_nf8_w1_l0.15
dict create devices {
  {name M1 flavour nfet_01v8_lvt W 1 L 0.15 nf 8 gate top nets {D d G g S s B b}}
}
