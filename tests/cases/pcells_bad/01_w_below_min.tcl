# W below the minimum diffusion width
dict create call {octim::pc::fet {flavour nfet_01v8 W 0.30 L 0.15}} param W rule diff/tap.2
