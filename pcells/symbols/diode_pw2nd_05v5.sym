v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=diode
lvs_format="tcleval(@spiceprefix@name @pinlist sky130_fd_pr__diode_pw2nd_05v5 area=[expr round(@W * @L * 1e6) * 1e6] perim=[expr round(2 * ( @W + @L ) * 1e3) * 1e3] )"
format="tcleval(@spiceprefix@name @pinlist sky130_fd_pr__diode_pw2nd_05v5 area=[expr round(@W * @L * 1e6) / 1e18] perim=[expr round(2 * ( @W + @L ) * 1e3) / 1e9] )"
template="name=D1 W=0.5 L=0.87 nf=1 m=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 20 -30 20 30 {}
L 4 10 -5 30 -5 {}
L 4 10 5 30 5 {}
L 4 10 5 20 -5 {}
L 4 30 5 20 -5 {}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
T {@name} -25 -25 0 0 0.2 0.2 {}
T {diode_pw2nd_05v5} 25 -10 0 0 0.15 0.15 {}
T {W=@W L=@L} 25 5 0 0 0.15 0.15 {}
T {D} 22 -28 0 0 0.1 0.1 {}
T {S} 22 22 0 0 0.1 0.1 {}
