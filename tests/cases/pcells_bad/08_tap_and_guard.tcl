# tap and guard ring together
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 tap left guard 1}} param tap rule guard
