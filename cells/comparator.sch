v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {input pair: two fingers a side, W L for 4.9 mV sigma} -330 320 0 0 0.15 0.15 {}
T {input pair: two fingers a side} 120 320 0 0 0.15 0.15 {}
T {tail, sets the Di slew} -60 460 0 0 0.15 0.15 {}
T {Di precharge} -250 140 0 0 0.15 0.15 {}
T {Di precharge} 200 140 0 0 0.15 0.15 {}
T {inverter pair: long L keeps the pfet shape factor low,
weak pull-down: dip_bar crosses vdd/2 with dip near 0.37 V at tt} -420 280 0 0 0.15 0.15 {}
T {inverter pair} 360 280 0 0 0.15 0.15 {}
T {latch reset and pull-ups, W 1;
inputs M15 M16 W 2, driven by Di'} -690 410 0 0 0.15 0.15 {}
T {latch} 520 410 0 0 0.15 0.15 {}
T {Buffers keep the SR latch off the latch nodes: a nand2 input loads its node more when
its output is about to flip, and a bare SR latch gave 0.7 mV of hysteresis at tt.
M18 and M20 are small for a light, equal latch load. The rising edge of bufp and bufn
and the falling edge of outp and outn carry the decision.} -1000 500 0 0 0.15 0.15 {}
N -260 270 -260 240 {lab=dip}
N -100 270 -100 240 {lab=dip}
N -260 240 -180 240 {lab=dip}
N -180 240 -100 240 {lab=dip}
N -180 240 -180 180 {lab=dip}
N -180 180 -180 130 {lab=dip}
N -320 180 -180 180 {lab=dip}
N -320 120 -320 180 {lab=dip}
N -320 180 -320 240 {lab=dip}
N 300 270 300 240 {lab=din}
N 140 270 140 240 {lab=din}
N 140 240 220 240 {lab=din}
N 220 240 300 240 {lab=din}
N 220 240 220 180 {lab=din}
N 220 180 220 130 {lab=din}
N 220 180 360 180 {lab=din}
N 360 120 360 180 {lab=din}
N 360 180 360 240 {lab=din}
N -260 330 -260 350 {lab=tail}
N -100 330 -100 350 {lab=tail}
N 140 330 140 350 {lab=tail}
N 300 330 300 350 {lab=tail}
N -260 350 -100 350 {lab=tail}
N -100 350 20 350 {lab=tail}
N 20 350 140 350 {lab=tail}
N 140 350 300 350 {lab=tail}
N 20 380 20 350 {lab=tail}
N -360 150 -360 180 {lab=dip_bar}
N -360 180 -360 210 {lab=dip_bar}
N -360 180 -420 180 {lab=dip_bar}
N -420 180 -420 120 {lab=dip_bar}
N -420 120 -480 120 {lab=dip_bar}
N -420 180 -420 360 {lab=dip_bar}
N -420 360 -480 360 {lab=dip_bar}
N 400 150 400 180 {lab=din_bar}
N 400 180 400 210 {lab=din_bar}
N 400 180 460 180 {lab=din_bar}
N 460 180 460 120 {lab=din_bar}
N 460 120 520 120 {lab=din_bar}
N 460 180 460 360 {lab=din_bar}
N 460 360 520 360 {lab=din_bar}
N -520 150 -520 190 {lab=latp}
N -520 190 -520 230 {lab=latp}
N -640 150 -640 190 {lab=latp}
N -520 190 -640 190 {lab=latp}
N -640 190 -760 190 {lab=latp}
N -760 120 -760 190 {lab=latp}
N -760 190 -760 240 {lab=latp}
N -520 290 -520 310 {lab=swp}
N -520 310 -520 330 {lab=swp}
N 560 150 560 190 {lab=latn}
N 560 190 560 230 {lab=latn}
N 680 150 680 190 {lab=latn}
N 560 190 680 190 {lab=latn}
N 680 190 800 190 {lab=latn}
N 800 120 800 190 {lab=latn}
N 800 190 800 240 {lab=latn}
N 560 290 560 310 {lab=swn}
N 560 310 560 330 {lab=swn}
N -800 150 -800 180 {lab=bufp}
N -800 180 -800 210 {lab=bufp}
N -800 180 -900 180 {lab=bufp}
N -900 120 -900 180 {lab=bufp}
N -900 180 -900 240 {lab=bufp}
N -940 150 -940 180 {lab=outp}
N -940 180 -940 210 {lab=outp}
N -940 180 -1000 180 {lab=outp}
N 840 150 840 180 {lab=bufn}
N 840 180 840 210 {lab=bufn}
N 840 180 940 180 {lab=bufn}
N 940 120 940 180 {lab=bufn}
N 940 180 940 240 {lab=bufn}
N 980 150 980 180 {lab=outn}
N 980 180 980 210 {lab=outn}
N 980 180 1040 180 {lab=outn}
N -940 40 -800 40 {lab=vdd}
N -800 40 -640 40 {lab=vdd}
N -640 40 -520 40 {lab=vdd}
N -520 40 -360 40 {lab=vdd}
N -360 40 -180 40 {lab=vdd}
N -180 40 20 40 {lab=vdd}
N 20 40 220 40 {lab=vdd}
N 220 40 400 40 {lab=vdd}
N 400 40 560 40 {lab=vdd}
N 560 40 680 40 {lab=vdd}
N 680 40 840 40 {lab=vdd}
N 840 40 980 40 {lab=vdd}
N -940 90 -940 40 {lab=vdd}
N -800 90 -800 40 {lab=vdd}
N -640 90 -640 40 {lab=vdd}
N -520 90 -520 40 {lab=vdd}
N -360 90 -360 40 {lab=vdd}
N -180 70 -180 40 {lab=vdd}
N 220 70 220 40 {lab=vdd}
N 400 90 400 40 {lab=vdd}
N 560 90 560 40 {lab=vdd}
N 680 90 680 40 {lab=vdd}
N 840 90 840 40 {lab=vdd}
N 980 90 980 40 {lab=vdd}
N -940 470 -800 470 {lab=vss}
N -800 470 -520 470 {lab=vss}
N -520 470 -360 470 {lab=vss}
N -360 470 20 470 {lab=vss}
N 20 470 400 470 {lab=vss}
N 400 470 560 470 {lab=vss}
N 560 470 840 470 {lab=vss}
N 840 470 980 470 {lab=vss}
N -940 270 -940 470 {lab=vss}
N -800 270 -800 470 {lab=vss}
N -520 390 -520 470 {lab=vss}
N -360 270 -360 470 {lab=vss}
N 20 440 20 470 {lab=vss}
N 400 270 400 470 {lab=vss}
N 560 390 560 470 {lab=vss}
N 840 270 840 470 {lab=vss}
N 980 270 980 470 {lab=vss}
C {ipin.sym} -1100 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -1100 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -1100 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -1100 -100 0 0 {name=p5 lab=outn}
C {iopin.sym} -1100 -80 0 0 {name=p6 lab=dip}
C {iopin.sym} -1100 -60 0 0 {name=p7 lab=din}
C {iopin.sym} -1100 -40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1100 -20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -280 300 0 0 {name=M1a W=1.4 L=0.5 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 300 0 0 {name=M1b W=1.4 L=0.5 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 1 {name=M2a W=1.4 L=0.5 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 1 {name=M2b W=1.4 L=0.5 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 410 0 0 {name=M0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 100 0 1 {name=M4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 120 0 1 {name=M5 W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -340 240 0 1 {name=M6 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 120 0 0 {name=M7 W=1.5 L=0.3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 240 0 0 {name=M8 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 120 0 1 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 120 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -660 120 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 1 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 260 0 1 {name=M13 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 260 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 360 0 1 {name=M15 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 360 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -780 120 0 1 {name=M17 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 240 0 1 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 120 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 240 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -920 120 0 1 {name=M21 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -920 240 0 1 {name=M22 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 120 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 300 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 300 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 300 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 300 0 1 {name=l4 sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 410 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -220 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 100 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -680 120 0 0 {name=l8 sig_type=std_logic lab=latn}
C {lab_pin.sym} -480 260 0 1 {name=l9 sig_type=std_logic lab=latn}
C {lab_pin.sym} 720 120 0 1 {name=l10 sig_type=std_logic lab=latp}
C {lab_pin.sym} 520 260 0 0 {name=l11 sig_type=std_logic lab=latp}
C {lab_pin.sym} -260 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 300 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 410 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -360 240 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 240 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 260 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 260 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 360 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 360 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -800 240 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -940 240 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -360 120 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 120 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 120 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 120 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 120 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -800 120 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 120 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 120 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 180 0 1 {name=l41 sig_type=std_logic lab=dip}
C {lab_pin.sym} 220 180 0 0 {name=l42 sig_type=std_logic lab=din}
C {lab_pin.sym} -1000 180 0 0 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1040 180 0 1 {name=l44 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 350 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} -420 180 0 0 {name=l46 sig_type=std_logic lab=dip_bar}
C {lab_pin.sym} 460 180 0 1 {name=l47 sig_type=std_logic lab=din_bar}
C {lab_pin.sym} -640 190 0 0 {name=l48 sig_type=std_logic lab=latp}
C {lab_pin.sym} 680 190 0 1 {name=l49 sig_type=std_logic lab=latn}
C {lab_pin.sym} -520 310 0 0 {name=l50 sig_type=std_logic lab=swp}
C {lab_pin.sym} 560 310 0 1 {name=l51 sig_type=std_logic lab=swn}
C {lab_pin.sym} -800 180 0 1 {name=l52 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 840 180 0 0 {name=l53 sig_type=std_logic lab=bufn}
