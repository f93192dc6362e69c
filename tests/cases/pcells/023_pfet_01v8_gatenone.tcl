# PCell sweep case: pfet_01v8_gatenone
dict create devices {
  {name M1 flavour pfet_01v8 W 1 L 0.15 nf 1 gate none nets {D d G g S s B b}}
}
