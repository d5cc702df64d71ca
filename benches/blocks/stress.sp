bootstrapped switch under alternating full-scale samples

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

* INPUT, CHANGED IN THE HOLD PHASE
* Samples at 1.44, 0.36, 1.44, 0.3, 1.5 and 0.3 V: four at +-90% of full scale, then
* the full-scale pair, so every sample starts from the opposite extreme.
vin vsrc 0 pwl(0 1.44 300n 1.44 301n 0.36 800n 0.36 801n 1.44 1300n 1.44 1301n 0.3
+ 1800n 0.3 1801n 1.5 2300n 1.5 2301n 0.3 3000n 0.3)
rsrc vsrc in 200

* SAMPLE CLOCK, FIVE CYCLES HIGH IN SIXTEEN
vsample sampledrive 0 pulse(0 {vdd} 20n 0.1n 0.1n 156.15n 500n)
rsample sampledrive sample 500

* SWITCH, ARRAY AND COMPARATOR GATE
xswitch in switched sample vdd vss bootstrap_switch
rstrap switched top 0.1
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vss cdac
xinput vss top vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

* DRIVERS AT THE STARTING STATE
* The bottom plates never move, so the top plate holds each sample through the next
* hold phase, as the DAC leaves it after the restore in cycle 15.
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

* The first sample starts from the -90% level.
.ic v(top)=0.36
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every node of the switch is written, since the judge reads each device's terminals and
* stops on a node with no wave.
save v(vsrc) v(in) v(switched) v(top) v(sample) v(vdd) v(vss) v(xswitch.kd) v(xswitch.d1)
+ v(xswitch.hold) v(xswitch.cb) v(xswitch.ct) v(xswitch.x) v(xswitch.g) v(xswitch.well)
* The kit scales the well diodes' series resistance by an area that it takes in square
* metres while ngspice takes square microns, which leaves about 1e-11 ohm. That node
* stops the transient with a time step too small, so the resistance is set to zero.
altermod xswitch.xdpw:diodeint rs=0
altermod xswitch.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 0.05n 3000n 0 0.1n
wrdata stress.txt v(vsrc) v(in) v(switched) v(top) v(sample) v(vdd) v(vss) v(xswitch.kd)
+ v(xswitch.d1) v(xswitch.hold) v(xswitch.cb) v(xswitch.ct) v(xswitch.x) v(xswitch.g)
+ v(xswitch.well)

* TRACKING AT THE END OF EACH SAMPLE
foreach start 0 500 1000 1500 2000 2500
  let at = ($start + 176)*1e-9
  meas tran target_$start find v(vsrc) at=$&at
  meas tran held_$start find v(top) at=$&at
  let error = 1000*(held_$start - target_$start)
  echo "track_error_mv = $&error"
end
.endc
.end
