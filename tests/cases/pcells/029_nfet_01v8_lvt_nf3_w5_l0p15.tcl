# PCell sweep case: nfet_01v8_lvt_nf3_w5_l0.15
dict create devices {
  {name M1 flavour nfet_01v8_lvt W 5 L 0.15 nf 3 gate top nets {D d G g S s B b}}
}
