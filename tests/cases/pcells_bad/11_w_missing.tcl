# W not given
dict create call {octim::pc::fet {flavour nfet_01v8 L 0.15}} param W rule required
