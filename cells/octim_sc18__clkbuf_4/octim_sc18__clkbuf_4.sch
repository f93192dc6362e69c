v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MN1_D sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l_MN1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 2 0 {name=l_MN1_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 200 0 0 0 {name=MP1 W=1 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_MP1_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=l_MP1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 2 0 {name=l_MP1_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 0 2 0 {name=l_MP1_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 400 0 0 0 {name=MN2 W=0.63 L=0.15 nf=2 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l_MN2_D sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l_MN2_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 30 2 0 {name=l_MN2_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 0 2 0 {name=l_MN2_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=1.5 L=0.15 nf=2 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l_MP2_D sig_type=std_logic lab=X}
C {lab_pin.sym} 580 0 0 0 {name=l_MP2_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 2 0 {name=l_MP2_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 0 2 0 {name=l_MP2_B sig_type=std_logic lab=VPB}
C {ipin.sym} -200 100 0 0 {name=p1 lab=A}
C {opin.sym} -200 120 0 0 {name=p2 lab=X}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VGND}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VNB}
