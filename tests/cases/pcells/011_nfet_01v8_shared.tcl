# PCell sweep case: nfet_01v8_shared
dict create devices {
  {name M1 flavour nfet_01v8 W 1 L 0.15 nf 1 gate top share right nets {D x G g1 S s B b}}
  {name M2 flavour nfet_01v8 W 1 L 0.15 nf 1 gate bottom share left nets {D d G g2 S x B b}}
}
