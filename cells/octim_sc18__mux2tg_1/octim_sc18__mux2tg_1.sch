v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MN1_D sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_G sig_type=std_logic lab=S}
C {lab_pin.sym} 20 30 2 0 {name=l_MN1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 2 0 {name=l_MN1_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 200 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_MP1_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 0 0 0 {name=l_MP1_G sig_type=std_logic lab=S}
C {lab_pin.sym} 220 30 2 0 {name=l_MP1_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 0 2 0 {name=l_MP1_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 400 0 0 0 {name=MN2 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l_MN2_D sig_type=std_logic lab=m}
C {lab_pin.sym} 380 0 0 0 {name=l_MN2_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 30 2 0 {name=l_MN2_S sig_type=std_logic lab=A0}
C {lab_pin.sym} 420 0 2 0 {name=l_MN2_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l_MP2_D sig_type=std_logic lab=m}
C {lab_pin.sym} 580 0 0 0 {name=l_MP2_G sig_type=std_logic lab=S}
C {lab_pin.sym} 620 30 2 0 {name=l_MP2_S sig_type=std_logic lab=A0}
C {lab_pin.sym} 620 0 2 0 {name=l_MP2_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 800 0 0 0 {name=MN3 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l_MN3_D sig_type=std_logic lab=A1}
C {lab_pin.sym} 780 0 0 0 {name=l_MN3_G sig_type=std_logic lab=S}
C {lab_pin.sym} 820 30 2 0 {name=l_MN3_S sig_type=std_logic lab=m}
C {lab_pin.sym} 820 0 2 0 {name=l_MN3_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1000 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l_MP3_D sig_type=std_logic lab=A1}
C {lab_pin.sym} 980 0 0 0 {name=l_MP3_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1020 30 2 0 {name=l_MP3_S sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 0 2 0 {name=l_MP3_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 1200 0 0 0 {name=MN4 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MN4_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN4_G sig_type=std_logic lab=m}
C {lab_pin.sym} 1220 30 2 0 {name=l_MN4_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1220 0 2 0 {name=l_MN4_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1400 0 0 0 {name=MP4 W=0.6 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l_MP4_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 1380 0 0 0 {name=l_MP4_G sig_type=std_logic lab=m}
C {lab_pin.sym} 1420 30 2 0 {name=l_MP4_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1420 0 2 0 {name=l_MP4_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 1600 0 0 0 {name=MN5 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l_MN5_D sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 0 0 0 {name=l_MN5_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 1620 30 2 0 {name=l_MN5_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1620 0 2 0 {name=l_MN5_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1800 0 0 0 {name=MP5 W=1.0 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_MP5_D sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP5_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 30 2 0 {name=l_MP5_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1820 0 2 0 {name=l_MP5_B sig_type=std_logic lab=VPB}
C {ipin.sym} -200 100 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 120 0 0 {name=p2 lab=A1}
C {ipin.sym} -200 140 0 0 {name=p3 lab=S}
C {opin.sym} -200 160 0 0 {name=p4 lab=X}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VPWR}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VGND}
C {iopin.sym} -200 220 0 0 {name=p7 lab=VPB}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VNB}
