# PCell sweep case: pfet_01v8_gatebottom_nf3
dict create devices {
  {name M1 flavour pfet_01v8 W 1 L 0.15 nf 3 gate bottom nets {D d G g S s B b}}
}
