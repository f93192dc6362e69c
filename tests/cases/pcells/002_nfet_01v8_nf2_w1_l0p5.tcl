# PCell sweep case: nfet_01v8_nf2_w1_l0.5
dict create devices {
  {name M1 flavour nfet_01v8 W 1 L 0.5 nf 2 gate top nets {D d G g S s B b}}
}
