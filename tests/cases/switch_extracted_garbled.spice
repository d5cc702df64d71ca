* switch, extracted, fingers in both strip orders
.subckt switch in out sample vdd vss
X0 out g in well sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.83 as=0.41 ps=2.83 w=2.5 l=0.15
X1 in g out well sky130_fd_pr__nfet_01v8 ad=0.41 pd=2.83 as=0.41 ps=2.83 w=2.5 l=0.15
X2 vss hold well sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X3 cb hold vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 ct cb sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C0 out g 0.5f
C1 in out 250a
C2 g out 1.25e-15
C3 well vss 2f $ **FLOATING
C4 ct cb 40f
Xpw2dn well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=82 perim=41
.ends
