# PCell sweep case: nfet_01v8_stack_s_met1
dict create devices {
  {name M1 flavour nfet_01v8 W 1 L 0.15 nf 2 gate top stack {term S to met1} nets {D d G g S s B b}}
}
