# PCell sweep case: pfet_01v8_stack_d_met2
dict create devices {
  {name M1 flavour pfet_01v8 W 0.42 L 0.15 nf 1 gate bottom stack {term D to met2} nets {D d G g S s B b}}
}
