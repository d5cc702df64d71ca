v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -1380 -690 0 1 {name=p1 lab=in}
C {iopin.sym} -1380 -660 0 1 {name=p2 lab=out}
C {ipin.sym} -1380 -630 0 0 {name=p3 lab=sample}
C {iopin.sym} -1380 -600 0 1 {name=p4 lab=vdd}
C {iopin.sym} -1380 -570 0 1 {name=p5 lab=vss}

T {PHASE LOGIC} -1300 -520 0 0 0.4 0.4 {}
T {kd kicks x through Ck. hold is kd delayed by about 0.3 ns,
so MN1 pulls cb down only once the gate is off at track end.
At track start MN1 holds cb at vss through the join, against
the usual order: MNx needs cb held to take x down, and the
charge that the gate draws from C1 would otherwise pull a
floating cb below vss and forward-bias the well.} -1300 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -400 0 0 {name=MP20 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -300 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1220 -400 -1220 -350 {lab=sample}
N -1220 -350 -1220 -300 {lab=sample}
N -1280 -350 -1220 -350 {lab=sample}
N -1180 -370 -1180 -350 {lab=kd}
N -1180 -350 -1180 -330 {lab=kd}
N -1180 -350 -1100 -350 {lab=kd}
N -1100 -350 -1020 -350 {lab=kd}
C {lab_pin.sym} -1280 -350 0 0 {name=l1 sig_type=std_logic lab=sample}
C {lab_pin.sym} -1180 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1180 -270 0 1 {name=l5 sig_type=std_logic lab=vss}
T {drives Ck. A narrower pull-down lets MPx
hold x up as kd falls. MP20 at 4 um: at 2 um,
with Ck at 7 um, kd rose so slowly on the
extraction that MN11 took the kick, and the
gate stayed up at ss and sf, -40 C} -1300 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MP22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -300 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1020 -400 -1020 -350 {lab=kd}
N -1020 -350 -1020 -300 {lab=kd}
N -980 -370 -980 -350 {lab=d1}
N -980 -350 -980 -330 {lab=d1}
N -980 -350 -900 -350 {lab=d1}
C {lab_pin.sym} -1100 -350 0 0 {name=l6 sig_type=std_logic lab=kd}
C {lab_pin.sym} -980 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -980 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 -270 0 1 {name=l10 sig_type=std_logic lab=vss}
T {weak into Cd} -1060 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -290 0 0 {name=Cd model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N -900 -350 -900 -320 {lab=d1}
C {lab_pin.sym} -900 -260 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -900 -350 0 0 {name=l62 sig_type=std_logic lab=d1}
T {about 55 fF, sets the
0.3 ns delay of hold} -880 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=MP24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -300 0 0 {name=MN25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -900 -350 -820 -350 {lab=d1}
N -820 -400 -820 -350 {lab=d1}
N -820 -350 -820 -300 {lab=d1}
N -780 -370 -780 -350 {lab=hold}
N -780 -350 -780 -330 {lab=hold}
N -780 -350 -700 -350 {lab=hold}
C {lab_pin.sym} -700 -350 0 1 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} -780 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -780 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 -270 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives MN1 and MNw} -840 -190 0 0 0.2 0.2 {}

T {BOOST CAPACITOR} -500 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -380 0 0 {name=MP3 L=0.5 W=0.5 nf=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 nrd=1 nrs=1 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -300 -410 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 -380 0 0 {name=l18 sig_type=std_logic lab=g}
C {lab_pin.sym} -300 -380 0 1 {name=l19 sig_type=std_logic lab=ct}
T {thick, n-well on ct: recharges
C1 to vdd in hold, takes ct up
to 3.5 V in track. Narrow, since at
track end it takes ct down into vdd
and x must follow through MPx} -500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -250 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N -300 -350 -300 -315 {lab=ct}
N -300 -315 -300 -280 {lab=ct}
C {lab_pin.sym} -300 -315 0 0 {name=l20 sig_type=std_logic lab=ct}
T {about 1 pF, some 30 times the
gate's load, so the gate comes
within 0.05 vdd of cb + vdd;
met3 plate on cb} -280 -300 0 0 0.2 0.2 {}
N -300 -220 -300 -190 {lab=cb}
N -300 -190 -300 -160 {lab=cb}
N -300 -190 -160 -190 {lab=cb}
C {lab_pin.sym} -300 -190 0 0 {name=l21 sig_type=std_logic lab=cb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -130 0 0 {name=Ccb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -300 -100 0 0 {name=l22 sig_type=std_logic lab=vss}
T {about 1 pF: takes the gate's
charge at track end with a rise
of cb of some 50 mV. At 15 um the
gate came up in time at 1.44 V,
but x trailed cb further and MN11
stood over vdd for 7 ns at ss_cold} -500 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -160 0 0 {name=MN1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -160 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} -160 -160 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -130 0 1 {name=l25 sig_type=std_logic lab=vss}
T {narrow and long: cb falls below
0.1 V some 60 to 80 ns after track
end, slow enough for x to follow ct} -220 -80 0 0 0.2 0.2 {}

T {CONTROL NODE} 200 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=Ck model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=l26 sig_type=std_logic lab=kd}
T {about 130 fF, bottom plate on kd: each kd
edge moves x by most of vdd whatever the
level of cb. The rising edge turns the gate
off through MNd; the falling edge only speeds
the turn-on, which MNx drives. 8 um is the
least with which the extracted switch, its Ck
cut by 30 %, still turns off at sf, -40 C.
At 11 um the kick took x above ct after
track end, so MN11 and MNd stood over vdd} 180 -230 0 0 0.2 0.2 {}
N 300 -370 300 -330 {lab=x}
N 300 -370 440 -370 {lab=x}
N 440 -390 440 -370 {lab=x}
N 440 -370 440 -350 {lab=x}
C {lab_pin.sym} 300 -370 0 0 {name=l27 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -420 0 0 {name=MPx L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.167 nrs=0.167 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -420 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 440 -450 0 1 {name=l29 sig_type=std_logic lab=ct}
C {lab_pin.sym} 440 -420 0 1 {name=l30 sig_type=std_logic lab=ct}
T {thick, n-well on ct: holds x
at ct in hold, and takes it
down with ct after the kick.
3 um: narrower, x stays above
ct after track end; at 6 um
it fought MNx at track start
and the extracted gate came
up late at sf and fs} 470 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -320 0 0 {name=MN11 L=0.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -320 0 0 {name=l31 sig_type=std_logic lab=g}
C {lab_pin.sym} 440 -320 0 1 {name=l32 sig_type=std_logic lab=well}
C {lab_pin.sym} 440 -290 0 1 {name=l33 sig_type=std_logic lab=cb}
T {isolated well: holds x at cb in
track. Weak enough that the kick lifts
x before the gate falls (at 0.84/0.15
the gate took 4.5 ns to fall at
ss_cold), and as strong as that allows,
since x trails cb as cb charges and
g - x then passes vdd for a few ns} 470 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -140 0 0 {name=MNx L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -140 0 0 {name=l34 sig_type=std_logic lab=sample}
C {lab_pin.sym} 440 -170 0 1 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 -140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -110 0 1 {name=l37 sig_type=std_logic lab=cb}
T {thick: takes x's kick to cb + vdd
at track end. Drives x to cb at track
start, with cb still held at vss by
MN1, so the gate turns on whatever
the kick: it wins alone against MPx
at sf, -40 C with Ck cut to 1 um.
Off above about vdd - 1 V, where MN11
takes over. At 4 um it still conducted
at low inputs as kd rose, and moved
the sampling instant by 40 ps over
the input. It replaces the follower MNs
from vdd, which lifted x only to kd less
a threshold and left a middle state at
fs, -40 C} 470 -130 0 0 0.2 0.2 {}

T {BOOSTED GATE} 800 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -420 0 0 {name=MP8 L=0.5 W=2 nf=1 mult=1 ad=1 as=1 pd=5 ps=5 nrd=0.25 nrs=0.25 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l38 sig_type=std_logic lab=ct}
C {lab_pin.sym} 920 -420 0 1 {name=l39 sig_type=std_logic lab=ct}
T {thick, n-well on ct: joins C1
to the gate in track, its coupling
from x kept small} 950 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MNd L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -320 0 1 {name=l40 sig_type=std_logic lab=well}
C {lab_pin.sym} 920 -290 0 1 {name=l41 sig_type=std_logic lab=cb}
T {isolated well: takes the gate
to cb in about 0.2 ns, with drive
and swing referred to the input.
Wide, so that it holds the gate at
cb through most of x's fall} 950 -300 0 0 0.2 0.2 {}
N 880 -420 880 -370 {lab=x}
N 880 -370 880 -320 {lab=x}
N 820 -370 880 -370 {lab=x}
C {lab_pin.sym} 820 -370 0 0 {name=l42 sig_type=std_logic lab=x}
N 920 -390 920 -370 {lab=g}
N 920 -370 920 -350 {lab=g}
N 920 -370 1050 -370 {lab=g}
N 1050 -370 1180 -370 {lab=g}
N 1180 -370 1180 -320 {lab=g}
N 1180 -320 1200 -320 {lab=g}
C {lab_pin.sym} 1050 -370 0 0 {name=l43 sig_type=std_logic lab=g}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -320 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -350 0 1 {name=l44 sig_type=std_logic lab=in}
C {lab_pin.sym} 1240 -320 0 1 {name=l45 sig_type=std_logic lab=well}
C {lab_pin.sym} 1240 -290 0 1 {name=l46 sig_type=std_logic lab=cb}
T {isolated well: charges cb and Ccb
to the input in track. 1 um, so the
gate reaches the input plus 1 V sooner;
at 2 um x and the well trail cb further,
and at 0.3 um long the tone error grew} 1160 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1220 -140 0 0 {name=MNg L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 -140 0 0 {name=l63 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1240 -170 0 1 {name=l64 sig_type=std_logic lab=g}
C {lab_pin.sym} 1240 -140 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -110 0 1 {name=l66 sig_type=std_logic lab=cb}
T {thick: ties the gate to cb in hold,
so a state with x low and the gate up
ends within the hold phase, whatever
the kick did (at fs, -40 C, low caps
and Ck cut by 30 % it did not), and
MPx and MP3 then set x = ct = vdd.
To cb rather than vss, so it never
drags the gate under cb, where x - g
would pass vdd; on hold rather than
kd, so the edge stays MNd's alone} 1270 -130 0 0 0.2 0.2 {}

T {SAMPLING DEVICE} 1500 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=MN10 L=0.15 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -320 0 0 {name=l47 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 -350 0 1 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -320 0 1 {name=l49 sig_type=std_logic lab=well}
C {lab_pin.sym} 1620 -290 0 1 {name=l50 sig_type=std_logic lab=in}
T {thin oxide, isolated well, four
fingers of 2.5 um with out on the
two inner strips: the top plate
gets the smaller drain area.
10 um gives about 94 ohm against a
150 ohm budget, so the array lags a
moving input less; the cost is more
charge injection and top-plate
diffusion, held by the sampling
and Cp rows} 1500 -250 0 0 0.2 0.2 {}

T {ISOLATED WELL} 800 -120 0 0 0.4 0.4 {}
T {The p-well of MN9, MN10, MN11, MNd and MNws sits
in a deep n-well on vdd. It follows cb in track
and is pulled to vss first at track end.} 800 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MNws L=0.3 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l51 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 60 0 1 {name=l52 sig_type=std_logic lab=well}
C {lab_pin.sym} 920 90 0 1 {name=l53 sig_type=std_logic lab=cb}
T {boosted, weak: the well
trails cb and x from below,
by less than the gate's
margin at this size} 850 120 0 0 0.2 0.2 {}
N 920 30 920 0 {lab=well}
N 920 0 1020 0 {lab=well}
N 1020 0 1120 0 {lab=well}
N 1120 0 1120 30 {lab=well}
N 1120 0 1300 0 {lab=well}
N 1300 0 1300 30 {lab=well}
N 1300 0 1450 0 {lab=well}
N 1450 0 1450 90 {lab=well}
C {lab_pin.sym} 1020 0 0 0 {name=l54 sig_type=std_logic lab=well}
C {sky130_fd_pr/nfet_01v8.sym} 1100 60 0 0 {name=MNw L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l55 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 60 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l57 sig_type=std_logic lab=vss}
T {substrate: pulls the
well down ahead of cb} 1060 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=Cw model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 90 0 0 {name=l58 sig_type=std_logic lab=vss}
T {about 100 fF: keeps the
gate's fall from pulling
the well below vss} 1250 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1450 120 2 0 {name=Dpw model=model__parasitic__diode_pw2dn area=63.49 perim=34.13 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1450 150 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/diode.sym} 1600 120 2 0 {name=Dps model=model__parasitic__diode_ps2dn area=102.9 perim=42.37 spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1600 90 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 150 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {Dpw: the p-well inside the deep n-well's
ring, 11.585 x 5.48 um. Dps: the deep
n-well, 13.645 x 7.54 um. Both as Magic
extracts layout/bootstrap_switch.tcl
(make layout prints them). Magic has no
device for these junctions, so both are
lvs_ignore=open and only simulated.} 1420 200 0 0 0.2 0.2 {}
