# L below the minimum gate length
dict create call {octim::pc::fet {flavour pfet_01v8 W 1 L 0.10}} param L rule poly.1a
