bootstrapped switch tracking into one cdac through 200 ohm

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

* INPUT THROUGH THE SOURCE IMPEDANCE
vin vsrc 0 pwl(0 1.5 300n 1.5 300.1n 0.3 800n 0.3 800.1n 0.2 1080n 0.2 1547n 1.6 1600n 1.6)
rsrc vsrc in 200

* SAMPLE CLOCK
vsample sampledrive 0 pwl(0 0 20n 0 20.1n {vdd} 176n {vdd} 176.1n 0 520n 0 520.1n {vdd}
+ 676n {vdd} 676.1n 0 1020n 0 1020.1n {vdd} 1560n {vdd} 1560.1n 0)
rsample sampledrive sample 500

* SWITCH, ARRAY AND COMPARATOR GATE
xswitch in switched sample vdd vss bootstrap_switch
vsense switched top 0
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

.ic v(top)=0.3
.option reltol=1e-4

.control
set num_threads=1
save v(in) v(vsrc) v(top) i(vsense) v(xswitch.g)
* The kit's well diodes carry about 1e-11 ohm of series resistance under ngspice, which
* stops the transient, so it is set to zero (see the stress deck).
altermod xswitch.xdpw:diodeint rs=0
altermod xswitch.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 0.1n 1600n
let drop = v(in)-v(top)

* SETTLING AT THE END OF TRACK
meas tran rise_target find v(vsrc) at=175.9n
meas tran rise_top find v(top) at=175.9n
meas tran rise_held find v(top) at=200n
meas tran fall_target find v(vsrc) at=675.9n
meas tran fall_top find v(top) at=675.9n
meas tran fall_held find v(top) at=700n
let settle_rise_mv = 1000*(rise_top - rise_target)
let settle_fall_mv = 1000*(fall_top - fall_target)
let hold_step_high_mv = 1000*(rise_held - rise_top)
let hold_step_low_mv = 1000*(fall_held - fall_top)

* TIME TO HALF AN LSB
* From the rise of sample at 20 ns and 520 ns until the top plate first comes within
* 1.17 mV of the source, which shows the margin inside the 156 ns of tracking.
meas tran rise_entry when v(top)=1.49883 rise=1 from=20n to=176n
meas tran fall_entry when v(top)=0.30117 fall=1 from=520n to=676n
let settle_rise_ns = 1e9*rise_entry - 20
let settle_fall_ns = 1e9*fall_entry - 520

* ON-RESISTANCE ALONG A 3 MV/NS RAMP
foreach level 300 600 900 1200 1500
  let crossing = $level/1000
  meas tran tcross when v(in)=$&crossing rise=1 from=1100n
  meas tran vdrop find drop at=tcross
  meas tran current find i(vsense) at=tcross
  let ron = vdrop/current
  echo "ron_at_$level = $&ron"
end
echo "settle_rise_mv = $&settle_rise_mv"
echo "settle_rise_ns = $&settle_rise_ns"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_fall_mv = $&settle_fall_mv"
echo "hold_step_high_mv = $&hold_step_high_mv"
echo "hold_step_low_mv = $&hold_step_low_mv"
.endc
.end
