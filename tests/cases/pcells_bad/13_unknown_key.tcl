# a misspelt key (nfingers for nf) must be refused, not ignored
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 nfingers 4}} param nfingers rule key
