# PCell sweep case: pfet_01v8_hvt_gatebottom_nf3
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 1 L 0.15 nf 3 gate bottom nets {D d G g S s B b}}
}
