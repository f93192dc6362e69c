# PCell sweep case: nfet_01v8_lvt_gatenone
dict create devices {
  {name M1 flavour nfet_01v8_lvt W 1 L 0.15 nf 1 gate none nets {D d G g S s B b}}
}
