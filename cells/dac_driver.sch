v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param size=1}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
T {size scales both widths with the half-group it drives (1 for 16 units or fewer)} -300 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M2 L=0.35 W="'3*size'" nf=1 mult=1
ad="'0.87*size'" as="'0.87*size'" pd="'6*size+0.58'" ps="'6*size+0.58'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vref}
T {pull-up to vref: low threshold, 6x the nfet, because its Vgs is only vref (at ss_cold a 128-unit half settles in 6 ns)} 60 -100 0 0 0.2 0.2 {}
T {n-well on vref: no back bias, and vref is the highest node the device touches} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W="'0.5*size'" nf=1 mult=1
ad="'0.145*size'" as="'0.145*size'" pd="'size+0.58'" ps="'size+0.58'"
nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 20 90 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {pull-down, 0.5 um a size step settles 16 units in a fraction of the cycle} 60 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 0 0 0 {name=cw_out m=1 value="'0.4f*size+1f'"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
T {drain strap to the half-group} 220 -10 0 0 0.2 0.2 {}
