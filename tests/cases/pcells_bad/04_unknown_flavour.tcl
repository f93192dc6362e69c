# a flavour the kit has but the PCells do not
dict create call {octim::pc::fet {flavour nfet_g5v0d10v5 W 1 L 0.5}} param flavour rule flavour
