# pfet_01v8_lvt below its own minimum L
dict create call {octim::pc::fet {flavour pfet_01v8_lvt W 1 L 0.15}} param L rule poly.1b
