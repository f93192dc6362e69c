v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/diode_pw2nd_05v5.sym} 0 0 0 0 {name=D1 W=0.5 L=0.87 nf=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_D1_D sig_type=std_logic lab=DIODE}
C {lab_pin.sym} 20 30 2 0 {name=l_D1_S sig_type=std_logic lab=VNB}
C {ipin.sym} -200 100 0 0 {name=p1 lab=DIODE}
C {iopin.sym} -200 120 0 0 {name=p2 lab=VPWR}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VGND}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VPB}
C {iopin.sym} -200 180 0 0 {name=p5 lab=VNB}
