# gate contact side not top/bottom/none
dict create call {octim::pc::fet {flavour nfet_01v8 W 1 L 0.15 gate left}} param gate rule gate
