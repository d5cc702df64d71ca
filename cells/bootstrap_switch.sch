v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {CLOCK INVERTER} -20 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=sample}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=sampleb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drives four small gates only} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=sample}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=sampleb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {balanced against MP1} 380 50 0 0 0.15 0.15 {}
T {BOOST CAPACITOR CHARGE} 780 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=sampleb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=cb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {empties cb well inside the hold phase} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=g}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=ct}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=ct}
T {recharges C1 in one hold phase; n-well rides on ct} 1180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=sample}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=x}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {holds MP8 off; x stays below vdd in track} 1580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=sample}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=x}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=cb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {pulls x to cb at the start of track} 1980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l25 lab=g}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l26 lab=x}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=cb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {keeps x on cb once g is boosted, so MP8 sees only the capacitor voltage} 2380 50 0 0 0.15 0.15 {}
T {BOOSTED GATE} -20 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 20 370 0 1 {name=l30 lab=ct}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=g}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=ct}
T {connects C1 to the gate; n-well rides on ct} -20 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN9 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 lab=g}
C {devices/lab_pin.sym} 420 370 0 1 {name=l34 lab=in}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=cb}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
T {Long and narrow on purpose. cb, and with it the boosted gate, must rise no faster than the top plate follows the pin, or Vgs of MN10 exceeds vdd after a full-scale step.} 380 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN10 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=l37 lab=g}
C {devices/lab_pin.sym} 820 370 0 1 {name=l38 lab=in}
C {devices/lab_pin.sym} 820 430 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 820 400 0 1 {name=l40 lab=vss}
T {sampling switch, near 150 ohm at the top of the range at ss_cold} 780 450 0 0 0.15 0.15 {}
T {GATE PULL-DOWN} 1180 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l42 lab=g}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l43 lab=na}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
T {cascode that keeps the boosted gate off MN7} 1180 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l45 lab=sampleb}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l46 lab=na}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l48 lab=vss}
T {turns MN10 off within a fraction of a nanosecond} 1580 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l49 lab=sampleb}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l51 lab=na}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l52 lab=vdd}
T {Holds na at vdd in track. Left floating, na sits a threshold below vdd and Vds of MN13 exceeds vdd at ss_cold.} 1980 450 0 0 0.15 0.15 {}
T {BOOST CAPACITOR AND WIRES} -20 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l53 lab=ct}
C {devices/lab_pin.sym} 0 830 0 0 {name=l54 lab=cb}
T {about 1 pF, ten times the gate-side load; met3 plate on cb so its substrate capacitance is driven from the pin} 20 860 0 0 0.15 0.15 {}
C {devices/capa.sym} 400 800 0 0 {name=cw_g m=1 value=4f}
C {devices/lab_pin.sym} 400 770 0 0 {name=l55 lab=g}
C {devices/lab_pin.sym} 400 830 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 700 800 0 0 {name=cw_ct m=1 value=3f}
C {devices/lab_pin.sym} 700 770 0 0 {name=l57 lab=ct}
C {devices/lab_pin.sym} 700 830 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=cw_cb m=1 value=3f}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l59 lab=cb}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 1300 800 0 0 {name=cw_out m=1 value=2f}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l62 lab=vss}
