bootstrapped switch under alternating full-scale samples

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

* INPUT AT +90 AND -90 PERCENT OF FULL SCALE, CHANGED IN THE HOLD PHASE
vin vsrc 0 pwl(0 1.44 300n 1.44 301n 0.36 800n 0.36 801n 1.44 1300n 1.44 1301n 0.36 2000n 0.36)
rsrc vsrc in 200

* SAMPLE CLOCK, FIVE CYCLES HIGH IN SIXTEEN
vsample sampledrive 0 pwl(0 0 20n 0 20.1n {vdd} 176n {vdd} 176.1n 0
+ 520n 0 520.1n {vdd} 676n {vdd} 676.1n 0 1020n 0 1020.1n {vdd} 1176n {vdd} 1176.1n 0
+ 1520n 0 1520.1n {vdd} 1676n {vdd} 1676.1n 0)
rsample sampledrive sample 500

* SWITCH, ARRAY AND COMPARATOR GATE
xswitch in switched sample vdd vss bootstrap_switch
rstrap switched top 0.1
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vss cdac
xinput vss top vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

* DRIVERS AT THE STARTING STATE
rlow dA vss 1k
rhigh dB vdd 1k
xd0 dA b0 vref vdd vss dac_driver size=8
xd1 dB b1 vref vdd vss dac_driver size=8
xd2 dA b2 vref vdd vss dac_driver size=4
xd3 dB b3 vref vdd vss dac_driver size=4
xd4 dA b4 vref vdd vss dac_driver size=2
xd5 dB b5 vref vdd vss dac_driver size=2
xd6 dA b6 vref vdd vss dac_driver size=1
xd7 dB b7 vref vdd vss dac_driver size=1
xd8 dA b8 vref vdd vss dac_driver size=1
xd9 dB b9 vref vdd vss dac_driver size=1
xd10 dA b10 vref vdd vss dac_driver size=1
xd11 dB b11 vref vdd vss dac_driver size=1
xd12 dA b12 vref vdd vss dac_driver size=1
xd13 dB b13 vref vdd vss dac_driver size=1
xd14 dA b14 vref vdd vss dac_driver size=1
xd15 dB b15 vref vdd vss dac_driver size=1
xd16 dA b16 vref vdd vss dac_driver size=1

.ic v(top)=0.36
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top) v(in) v(switched) v(sample) v(vdd) v(vss) v(xswitch.sampleb) v(xswitch.cb) v(xswitch.ct)
+ v(xswitch.x) v(xswitch.g) v(xswitch.na)
tran 0.02n 2000n
wrdata stress.txt v(in) v(switched) v(sample) v(vdd) v(vss) v(xswitch.sampleb) v(xswitch.cb)
+ v(xswitch.ct) v(xswitch.x) v(xswitch.g) v(xswitch.na)
meas tran top_high find v(top) at=1175n
meas tran top_low find v(top) at=675n
let top_high_mv = 1000*top_high
let top_low_mv = 1000*top_low
echo "top_high_mv = $&top_high_mv"
echo "top_low_mv = $&top_low_mv"
.endc
.end
