* two cells, each with a well diode, and one without
.subckt other a b vdd
XD9 a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=4
.ends
.subckt bootstrap_switch in out sample vdd vss
XMN10 out g in well sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
+ ad=1.45 as=2.175 pd=11.16 ps=16.74
XDpw well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60
+ perim=32
XDps vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=170 perim=52
.ends
.subckt bare a b
R1 a b 1k
.ends
