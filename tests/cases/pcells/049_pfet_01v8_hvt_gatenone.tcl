# PCell sweep case: pfet_01v8_hvt_gatenone
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 1 L 0.15 nf 1 gate none nets {D d G g S s B b}}
}
