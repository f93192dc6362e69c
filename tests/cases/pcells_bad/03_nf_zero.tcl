# no fingers
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nf 0}} param nf rule nf
