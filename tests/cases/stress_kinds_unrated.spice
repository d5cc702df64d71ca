.subckt kinds a b c vdd vss
XMT c a vss vss sky130_fd_pr__nfet_05v0_nvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
