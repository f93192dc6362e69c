# PCell sweep case: nfet_01v8_tapright
dict create devices {
  {name M1 flavour nfet_01v8 W 0.42 L 0.15 nf 1 gate top tap right nets {D d G g S s B b}}
}
