# PCell sweep case: nfet_01v8_lvt_guard_w5_l0.5
dict create devices {
  {name M1 flavour nfet_01v8_lvt W 5 L 0.5 nf 1 gate top guard 1 nets {D d G g S s B b}}
}
