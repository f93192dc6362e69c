v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.84 L=0.15 nf=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MN1_D sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l_MN1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 2 0 {name=l_MN1_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 200 0 0 0 {name=MP1 W=2 L=0.15 nf=4 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_MP1_D sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l_MP1_G sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 2 0 {name=l_MP1_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 0 2 0 {name=l_MP1_B sig_type=std_logic lab=VPB}
C {ipin.sym} -200 100 0 0 {name=p1 lab=A}
C {opin.sym} -200 120 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VPWR}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VGND}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VNB}
