v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_MN1_D sig_type=std_logic lab=s0b}
C {lab_pin.sym} -20 0 0 0 {name=l_MN1_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 30 2 0 {name=l_MN1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 20 0 2 0 {name=l_MN1_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 200 0 0 0 {name=MP1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l_MP1_D sig_type=std_logic lab=s0b}
C {lab_pin.sym} 180 0 0 0 {name=l_MP1_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 220 30 2 0 {name=l_MP1_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 220 0 2 0 {name=l_MP1_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 400 0 0 0 {name=MN8 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l_MN8_D sig_type=std_logic lab=s1b}
C {lab_pin.sym} 380 0 0 0 {name=l_MN8_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 30 2 0 {name=l_MN8_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 420 0 2 0 {name=l_MN8_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 600 0 0 0 {name=MP8 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l_MP8_D sig_type=std_logic lab=s1b}
C {lab_pin.sym} 580 0 0 0 {name=l_MP8_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 30 2 0 {name=l_MP8_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 620 0 2 0 {name=l_MP8_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 800 0 0 0 {name=MN20 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l_MN20_D sig_type=std_logic lab=na20}
C {lab_pin.sym} 780 0 0 0 {name=l_MN20_G sig_type=std_logic lab=s0b}
C {lab_pin.sym} 820 30 2 0 {name=l_MN20_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 820 0 2 0 {name=l_MN20_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1000 0 0 0 {name=MP20 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l_MP20_D sig_type=std_logic lab=pa20}
C {lab_pin.sym} 980 0 0 0 {name=l_MP20_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 30 2 0 {name=l_MP20_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1020 0 2 0 {name=l_MP20_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 1200 0 0 0 {name=MN21 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l_MN21_D sig_type=std_logic lab=nb20}
C {lab_pin.sym} 1180 0 0 0 {name=l_MN21_G sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1220 30 2 0 {name=l_MN21_S sig_type=std_logic lab=na20}
C {lab_pin.sym} 1220 0 2 0 {name=l_MN21_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1400 0 0 0 {name=MP21 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 2 0 {name=l_MP21_D sig_type=std_logic lab=pb20}
C {lab_pin.sym} 1380 0 0 0 {name=l_MP21_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 1420 30 2 0 {name=l_MP21_S sig_type=std_logic lab=pa20}
C {lab_pin.sym} 1420 0 2 0 {name=l_MP21_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 1600 0 0 0 {name=MN22 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l_MN22_D sig_type=std_logic lab=m}
C {lab_pin.sym} 1580 0 0 0 {name=l_MN22_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 1620 30 2 0 {name=l_MN22_S sig_type=std_logic lab=nb20}
C {lab_pin.sym} 1620 0 2 0 {name=l_MN22_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 1800 0 0 0 {name=MP22 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_MP22_D sig_type=std_logic lab=m}
C {lab_pin.sym} 1780 0 0 0 {name=l_MP22_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 1820 30 2 0 {name=l_MP22_S sig_type=std_logic lab=pb20}
C {lab_pin.sym} 1820 0 2 0 {name=l_MP22_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 2000 0 0 0 {name=MN23 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l_MN23_D sig_type=std_logic lab=na23}
C {lab_pin.sym} 1980 0 0 0 {name=l_MN23_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 2020 30 2 0 {name=l_MN23_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2020 0 2 0 {name=l_MN23_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 2200 0 0 0 {name=MP23 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=l_MP23_D sig_type=std_logic lab=pa23}
C {lab_pin.sym} 2180 0 0 0 {name=l_MP23_G sig_type=std_logic lab=s0b}
C {lab_pin.sym} 2220 30 2 0 {name=l_MP23_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2220 0 2 0 {name=l_MP23_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 2400 0 0 0 {name=MN24 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 -30 2 0 {name=l_MN24_D sig_type=std_logic lab=nb23}
C {lab_pin.sym} 2380 0 0 0 {name=l_MN24_G sig_type=std_logic lab=s1b}
C {lab_pin.sym} 2420 30 2 0 {name=l_MN24_S sig_type=std_logic lab=na23}
C {lab_pin.sym} 2420 0 2 0 {name=l_MN24_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 2600 0 0 0 {name=MP24 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=l_MP24_D sig_type=std_logic lab=pb23}
C {lab_pin.sym} 2580 0 0 0 {name=l_MP24_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 2620 30 2 0 {name=l_MP24_S sig_type=std_logic lab=pa23}
C {lab_pin.sym} 2620 0 2 0 {name=l_MP24_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 2800 0 0 0 {name=MN25 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2820 -30 2 0 {name=l_MN25_D sig_type=std_logic lab=m}
C {lab_pin.sym} 2780 0 0 0 {name=l_MN25_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 2820 30 2 0 {name=l_MN25_S sig_type=std_logic lab=nb23}
C {lab_pin.sym} 2820 0 2 0 {name=l_MN25_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 3000 0 0 0 {name=MP25 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3020 -30 2 0 {name=l_MP25_D sig_type=std_logic lab=m}
C {lab_pin.sym} 2980 0 0 0 {name=l_MP25_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 3020 30 2 0 {name=l_MP25_S sig_type=std_logic lab=pb23}
C {lab_pin.sym} 3020 0 2 0 {name=l_MP25_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 3200 0 0 0 {name=MN30 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3220 -30 2 0 {name=l_MN30_D sig_type=std_logic lab=na30}
C {lab_pin.sym} 3180 0 0 0 {name=l_MN30_G sig_type=std_logic lab=s0b}
C {lab_pin.sym} 3220 30 2 0 {name=l_MN30_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3220 0 2 0 {name=l_MN30_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 3400 0 0 0 {name=MP30 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3420 -30 2 0 {name=l_MP30_D sig_type=std_logic lab=pa30}
C {lab_pin.sym} 3380 0 0 0 {name=l_MP30_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 3420 30 2 0 {name=l_MP30_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3420 0 2 0 {name=l_MP30_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 3600 0 0 0 {name=MN31 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3620 -30 2 0 {name=l_MN31_D sig_type=std_logic lab=nb30}
C {lab_pin.sym} 3580 0 0 0 {name=l_MN31_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 3620 30 2 0 {name=l_MN31_S sig_type=std_logic lab=na30}
C {lab_pin.sym} 3620 0 2 0 {name=l_MN31_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 3800 0 0 0 {name=MP31 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 3820 -30 2 0 {name=l_MP31_D sig_type=std_logic lab=pb30}
C {lab_pin.sym} 3780 0 0 0 {name=l_MP31_G sig_type=std_logic lab=s1b}
C {lab_pin.sym} 3820 30 2 0 {name=l_MP31_S sig_type=std_logic lab=pa30}
C {lab_pin.sym} 3820 0 2 0 {name=l_MP31_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 4000 0 0 0 {name=MN32 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 4020 -30 2 0 {name=l_MN32_D sig_type=std_logic lab=m}
C {lab_pin.sym} 3980 0 0 0 {name=l_MN32_G sig_type=std_logic lab=A2}
C {lab_pin.sym} 4020 30 2 0 {name=l_MN32_S sig_type=std_logic lab=nb30}
C {lab_pin.sym} 4020 0 2 0 {name=l_MN32_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 4200 0 0 0 {name=MP32 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 4220 -30 2 0 {name=l_MP32_D sig_type=std_logic lab=m}
C {lab_pin.sym} 4180 0 0 0 {name=l_MP32_G sig_type=std_logic lab=A2}
C {lab_pin.sym} 4220 30 2 0 {name=l_MP32_S sig_type=std_logic lab=pb30}
C {lab_pin.sym} 4220 0 2 0 {name=l_MP32_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 4400 0 0 0 {name=MN33 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 4420 -30 2 0 {name=l_MN33_D sig_type=std_logic lab=na33}
C {lab_pin.sym} 4380 0 0 0 {name=l_MN33_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 4420 30 2 0 {name=l_MN33_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 4420 0 2 0 {name=l_MN33_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 4600 0 0 0 {name=MP33 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 4620 -30 2 0 {name=l_MP33_D sig_type=std_logic lab=pa33}
C {lab_pin.sym} 4580 0 0 0 {name=l_MP33_G sig_type=std_logic lab=s0b}
C {lab_pin.sym} 4620 30 2 0 {name=l_MP33_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 4620 0 2 0 {name=l_MP33_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 4800 0 0 0 {name=MN34 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 4820 -30 2 0 {name=l_MN34_D sig_type=std_logic lab=nb33}
C {lab_pin.sym} 4780 0 0 0 {name=l_MN34_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 4820 30 2 0 {name=l_MN34_S sig_type=std_logic lab=na33}
C {lab_pin.sym} 4820 0 2 0 {name=l_MN34_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 5000 0 0 0 {name=MP34 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5020 -30 2 0 {name=l_MP34_D sig_type=std_logic lab=pb33}
C {lab_pin.sym} 4980 0 0 0 {name=l_MP34_G sig_type=std_logic lab=s1b}
C {lab_pin.sym} 5020 30 2 0 {name=l_MP34_S sig_type=std_logic lab=pa33}
C {lab_pin.sym} 5020 0 2 0 {name=l_MP34_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 5200 0 0 0 {name=MN35 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5220 -30 2 0 {name=l_MN35_D sig_type=std_logic lab=m}
C {lab_pin.sym} 5180 0 0 0 {name=l_MN35_G sig_type=std_logic lab=A3}
C {lab_pin.sym} 5220 30 2 0 {name=l_MN35_S sig_type=std_logic lab=nb33}
C {lab_pin.sym} 5220 0 2 0 {name=l_MN35_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 5400 0 0 0 {name=MP35 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5420 -30 2 0 {name=l_MP35_D sig_type=std_logic lab=m}
C {lab_pin.sym} 5380 0 0 0 {name=l_MP35_G sig_type=std_logic lab=A3}
C {lab_pin.sym} 5420 30 2 0 {name=l_MP35_S sig_type=std_logic lab=pb33}
C {lab_pin.sym} 5420 0 2 0 {name=l_MP35_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 5600 0 0 0 {name=MN9 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5620 -30 2 0 {name=l_MN9_D sig_type=std_logic lab=y}
C {lab_pin.sym} 5580 0 0 0 {name=l_MN9_G sig_type=std_logic lab=m}
C {lab_pin.sym} 5620 30 2 0 {name=l_MN9_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 5620 0 2 0 {name=l_MN9_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 5800 0 0 0 {name=MP9 W=1 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 5820 -30 2 0 {name=l_MP9_D sig_type=std_logic lab=y}
C {lab_pin.sym} 5780 0 0 0 {name=l_MP9_G sig_type=std_logic lab=m}
C {lab_pin.sym} 5820 30 2 0 {name=l_MP9_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 5820 0 2 0 {name=l_MP9_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 6000 0 0 0 {name=MN10 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 6020 -30 2 0 {name=l_MN10_D sig_type=std_logic lab=z}
C {lab_pin.sym} 5980 0 0 0 {name=l_MN10_G sig_type=std_logic lab=y}
C {lab_pin.sym} 6020 30 2 0 {name=l_MN10_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 6020 0 2 0 {name=l_MN10_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 6200 0 0 0 {name=MP10 W=1 L=0.15 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 6220 -30 2 0 {name=l_MP10_D sig_type=std_logic lab=z}
C {lab_pin.sym} 6180 0 0 0 {name=l_MP10_G sig_type=std_logic lab=y}
C {lab_pin.sym} 6220 30 2 0 {name=l_MP10_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 6220 0 2 0 {name=l_MP10_B sig_type=std_logic lab=VPB}
C {symbols/nfet_01v8.sym} 6400 0 0 0 {name=MN11 W=0.63 L=0.15 nf=2 m=1 spiceprefix=X}
C {lab_pin.sym} 6420 -30 2 0 {name=l_MN11_D sig_type=std_logic lab=X}
C {lab_pin.sym} 6380 0 0 0 {name=l_MN11_G sig_type=std_logic lab=z}
C {lab_pin.sym} 6420 30 2 0 {name=l_MN11_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 6420 0 2 0 {name=l_MN11_B sig_type=std_logic lab=VNB}
C {symbols/pfet_01v8.sym} 6600 0 0 0 {name=MP11 W=1.5 L=0.15 nf=2 m=1 spiceprefix=X}
C {lab_pin.sym} 6620 -30 2 0 {name=l_MP11_D sig_type=std_logic lab=X}
C {lab_pin.sym} 6580 0 0 0 {name=l_MP11_G sig_type=std_logic lab=z}
C {lab_pin.sym} 6620 30 2 0 {name=l_MP11_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 6620 0 2 0 {name=l_MP11_B sig_type=std_logic lab=VPB}
C {ipin.sym} -200 100 0 0 {name=p1 lab=A0}
C {ipin.sym} -200 120 0 0 {name=p2 lab=A1}
C {ipin.sym} -200 140 0 0 {name=p3 lab=A2}
C {ipin.sym} -200 160 0 0 {name=p4 lab=A3}
C {ipin.sym} -200 180 0 0 {name=p5 lab=S0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=S1}
C {opin.sym} -200 220 0 0 {name=p7 lab=X}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VPWR}
C {iopin.sym} -200 260 0 0 {name=p9 lab=VGND}
C {iopin.sym} -200 280 0 0 {name=p10 lab=VPB}
C {iopin.sym} -200 300 0 0 {name=p11 lab=VNB}
