# nf not an integer
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nf 1.5}} param nf rule nf
