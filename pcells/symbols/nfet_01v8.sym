v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=nmos
lvs_format="tcleval(@spiceprefix@name @pinlist sky130_fd_pr__nfet_01v8 W=[expr round(@W * @nf * 100000) / 100000.0 ] L=@L nf=@nf m=@m )"
format="tcleval(@spiceprefix@name @pinlist sky130_fd_pr__nfet_01v8 W=[expr round(@W * @nf * 100000) / 100000.0 ] L=@L nf=@nf m=@m )"
template="name=M1 W=0.42 L=0.15 nf=1 m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -20 0 20 {}
L 4 8 -20 8 20 {}
L 4 8 -15 20 -15 {}
L 4 8 15 20 15 {}
L 4 20 -30 20 -15 {}
L 4 20 15 20 30 {}
L 4 8 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} -25 -25 0 0 0.2 0.2 {}
T {nfet_01v8} 25 -10 0 0 0.15 0.15 {}
T {W=@W L=@L nf=@nf m=@m} 25 5 0 0 0.15 0.15 {}
T {D} 22 -28 0 0 0.1 0.1 {}
T {S} 22 22 0 0 0.1 0.1 {}
T {B} 22 -6 0 0 0.1 0.1 {}
T {G} -18 -12 0 0 0.1 0.1 {}
