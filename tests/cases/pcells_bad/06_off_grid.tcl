# W off the 5 nm grid
dict create call {octim::pc::fet {flavour nfet_01v8 W 0.423 L 0.15}} param W rule grid
