v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=bot}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bot}
T {3 x 3 um unit, capm plate on top} 30 -60 0 0 0.2 0.2 {}
T {the top-plate straps, spine and route are added for the whole array in spice/cdac.tcl} 30 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 0 0 0 {name=cw_bot m=1 value=1f}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=bot}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
T {met3 bottom plate and its driver strap} 280 -60 0 0 0.2 0.2 {}
