# PCell sweep case: pfet_01v8_hvt_tapright
dict create devices {
  {name M1 flavour pfet_01v8_hvt W 0.42 L 0.15 nf 1 gate top tap right nets {D d G g S s B b}}
}
