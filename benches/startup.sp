start-up of both bootstrapped switches with their arrays from a supply ramp

.include spice/cdac.spice

* SUPPLIES AND REFERENCE
* The supply ramps from 0 V in 1 us, and the transient starts every node at 0 V (uic).
vsupply vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

* INPUT AT +0.9 OF FULL SCALE
vinp srcp 0 {vcm + 0.54}
vinn srcn 0 {vcm - 0.54}
rsource_p srcp inp 200
rsource_n srcn inn 200

* SAMPLE AT 2 MS/S FROM THE START
* Its high level is the ramping supply, through the sampling bench's 500 ohm.
vclock clock 0 pulse(0 1 20n 0.1n 0.1n 156n 500n)
bsample sample_drv 0 v = v(vdd) * v(clock)
rsample sample_drv sample 500

* SWITCHES AND ARRAYS
xswitch_p inp topp sample vdd vss bootstrap_switch
xswitch_n inn topn sample vdd vss bootstrap_switch
xarray_p topp b0p b1p b2p b3p b4p b5p b6p b7p b8p b9p b10p b11p b12p b13p b14p b15p b16p vss cdac
xarray_n topn b0n b1n b2n b3n b4n b5n b6n b7n b8n b9n b10n b11n b12n b13n b14n b15n b16n vss cdac
xinput_p vss topp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
xinput_n vss topn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
+ nrd=0 nrs=0 sa=0 sb=0 sd=0

* DRIVERS AT THE STARTING STATE
rlow da vss 1k
rhigh db vdd 1k
xd0p da b0p vref vdd vss dac_driver size=8
xd1p db b1p vref vdd vss dac_driver size=8
xd2p da b2p vref vdd vss dac_driver size=4
xd3p db b3p vref vdd vss dac_driver size=4
xd4p da b4p vref vdd vss dac_driver size=2
xd5p db b5p vref vdd vss dac_driver size=2
xd6p da b6p vref vdd vss dac_driver size=1
xd7p db b7p vref vdd vss dac_driver size=1
xd8p da b8p vref vdd vss dac_driver size=1
xd9p db b9p vref vdd vss dac_driver size=1
xd10p da b10p vref vdd vss dac_driver size=1
xd11p db b11p vref vdd vss dac_driver size=1
xd12p da b12p vref vdd vss dac_driver size=1
xd13p db b13p vref vdd vss dac_driver size=1
xd14p da b14p vref vdd vss dac_driver size=1
xd15p db b15p vref vdd vss dac_driver size=1
xd16p da b16p vref vdd vss dac_driver size=1
xd0n da b0n vref vdd vss dac_driver size=8
xd1n db b1n vref vdd vss dac_driver size=8
xd2n da b2n vref vdd vss dac_driver size=4
xd3n db b3n vref vdd vss dac_driver size=4
xd4n da b4n vref vdd vss dac_driver size=2
xd5n db b5n vref vdd vss dac_driver size=2
xd6n da b6n vref vdd vss dac_driver size=1
xd7n db b7n vref vdd vss dac_driver size=1
xd8n da b8n vref vdd vss dac_driver size=1
xd9n db b9n vref vdd vss dac_driver size=1
xd10n da b10n vref vdd vss dac_driver size=1
xd11n db b11n vref vdd vss dac_driver size=1
xd12n da b12n vref vdd vss dac_driver size=1
xd13n db b13n vref vdd vss dac_driver size=1
xd14n da b14n vref vdd vss dac_driver size=1
xd15n db b15n vref vdd vss dac_driver size=1
xd16n da b16n vref vdd vss dac_driver size=1

.option reltol=1e-4

.control
set num_threads=1
save v(topp) v(topn) v(vdd)
* The kit's well diodes carry about 1e-11 ohm of series resistance under ngspice, which
* stops the transient, so it is set to zero (spice/well_diodes.tcl).
altermod xswitch_p.xdpw:diodeint rs=0
altermod xswitch_n.xdpw:diodeint rs=0
altermod xswitch_p.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xswitch_n.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 0.1n 3.8u 0 0.1n uic

* FIRST SAMPLE AGAINST THE FIFTH AFTER IT
* Sample k rises at 20 ns + k 500 ns and is held 100 ns after its fall. The first sample
* is the first to rise once vdd is within 1 % of its last value.
let held = v(topp) - v(topn)
let supply = v(vdd)
let target = 0.99 * supply[length(supply) - 1]
meas tran settled when v(vdd)=$&target rise=1
let first = ceil((settled - 20n) / 500n)
let at_first = 20n + first * 500n + 256.15n
let at_fifth = at_first + 5 * 500n
meas tran held_first find held at=$&at_first
meas tran held_fifth find held at=$&at_fifth
let lsb = 2.4 / 1024
let error = abs(held_first - held_fifth) / lsb
echo "first_sample_lsb = $&error"
.endc
.end
