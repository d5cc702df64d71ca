v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=10 W=20 nf=1 mult=15 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=damp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Inversion-mode MOS capacitor, about 25 pF. Sized by the settling deck with the board's reference path: 100 pF rang with the 2 nH bond wire and left 0.61 mV at a clk fall at ff_hot, 25 pF left 0.02 mV. mult is used because the copies need no mismatch of their own.} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} -150 0 0 0 {name=R1 W=5 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -150 -30 0 0 {name=l7 lab=vref}
C {devices/lab_pin.sym} -150 30 0 0 {name=l8 lab=damp}
T {10 ohm damps the tank of the bond wire and this capacitor (sqrt(L/C) near 10 ohm). The kit's quasi-static MOS model gives the capacitor no channel resistance, so without it the reference rings at 640 MHz.} -400 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 0 0 0 {name=cw_vref m=1 value=20f}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {reference strap to the drivers} 320 -10 0 0 0.15 0.15 {}
