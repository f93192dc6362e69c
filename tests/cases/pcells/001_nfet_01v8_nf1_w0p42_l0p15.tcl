# PCell sweep case: nfet_01v8_nf1_w0.42_l0.15
dict create devices {
  {name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 gate top nets {D d G g S s B b}}
}
