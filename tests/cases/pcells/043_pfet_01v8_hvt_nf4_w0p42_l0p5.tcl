# PCell sweep case: pfet_01v8_hvt_nf4_w0.42_l0.5
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 0.42 L 0.5 nf 4 gate top nets {D d G g S s B b}}
}
