bootstrapped switch leaving trim mode into conversions

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefpin 0 {vref}
rref vrefpin vrefbond 1
rbond vrefbond vref 0.5
xdecap vref vss vref_decap

* INPUT AT THE TOP OF THE RANGE
vin vsrc 0 1.44
rsrc vsrc in 200

* SAMPLE CLOCK
* Six trim-mode frames, sample low for one cycle in sixteen. Trim mode is then left at the
* edge of a frame's low cycle, after the longest track that trim mode has, and the logic
* holds sample low for the 11 cycles of its recharge frame. Four conversions follow with
* sample high for five cycles in sixteen.
vsample sampledrive 0 pwl(0 0 20n 0 20.1n {vdd} 488.75n {vdd} 488.85n 0 520n 0
+ 520.1n {vdd} 988.75n {vdd} 988.85n 0 1020n 0 1020.1n {vdd} 1488.75n {vdd} 1488.85n 0
+ 1520n 0 1520.1n {vdd} 1988.75n {vdd} 1988.85n 0 2020n 0 2020.1n {vdd} 2488.75n {vdd}
+ 2488.85n 0 2520n 0 2520.1n {vdd} 2988.75n {vdd} 2988.85n 0 3332.5n 0 3332.6n {vdd}
+ 3488.75n {vdd} 3488.85n 0 3832.5n 0 3832.6n {vdd} 3988.75n {vdd} 3988.85n 0 4332.5n 0
+ 4332.6n {vdd} 4488.75n {vdd} 4488.85n 0 4832.5n 0 4832.6n {vdd} 4988.75n {vdd}
+ 4988.85n 0)
rsample sampledrive sample 500

* SWITCH AND ARRAY
xswitch in top sample vdd vss bootstrap_switch
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 vss cdac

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

.option reltol=1e-4

.control
set num_threads=1
save v(in) v(xswitch.ct) v(xswitch.cb) v(xswitch.g)
altermod xswitch.xdpw:diodeint rs=0
altermod xswitch.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 0.1n 5020n 0 0.2n

* BOOST BEFORE EACH TRACK, GATE OVER THE INPUT 5 AND 100 NS INTO IT
let boost = v(xswitch.ct) - v(xswitch.cb)
let drive = v(xswitch.g) - v(in)
meas tran boost_trim_0 find boost at=19.5n
meas tran drive5_trim_0 find drive at=25n
meas tran drive100_trim_0 find drive at=120n
meas tran boost_trim_1 find boost at=519.5n
meas tran drive5_trim_1 find drive at=525n
meas tran drive100_trim_1 find drive at=620n
meas tran boost_trim_2 find boost at=1019.5n
meas tran drive5_trim_2 find drive at=1025n
meas tran drive100_trim_2 find drive at=1120n
meas tran boost_trim_3 find boost at=1519.5n
meas tran drive5_trim_3 find drive at=1525n
meas tran drive100_trim_3 find drive at=1620n
meas tran boost_trim_4 find boost at=2019.5n
meas tran drive5_trim_4 find drive at=2025n
meas tran drive100_trim_4 find drive at=2120n
meas tran boost_trim_5 find boost at=2519.5n
meas tran drive5_trim_5 find drive at=2525n
meas tran drive100_trim_5 find drive at=2620n
meas tran boost_conversion_0 find boost at=3332n
meas tran drive5_conversion_0 find drive at=3337.5n
meas tran drive100_conversion_0 find drive at=3432.5n
meas tran boost_conversion_1 find boost at=3832n
meas tran drive5_conversion_1 find drive at=3837.5n
meas tran drive100_conversion_1 find drive at=3932.5n
meas tran boost_conversion_2 find boost at=4332n
meas tran drive5_conversion_2 find drive at=4337.5n
meas tran drive100_conversion_2 find drive at=4432.5n
meas tran boost_conversion_3 find boost at=4832n
meas tran drive5_conversion_3 find drive at=4837.5n
meas tran drive100_conversion_3 find drive at=4932.5n
echo "boost_trim_0 = $&boost_trim_0"
echo "drive5_trim_0 = $&drive5_trim_0"
echo "drive100_trim_0 = $&drive100_trim_0"
echo "boost_trim_1 = $&boost_trim_1"
echo "drive5_trim_1 = $&drive5_trim_1"
echo "drive100_trim_1 = $&drive100_trim_1"
echo "boost_trim_2 = $&boost_trim_2"
echo "drive5_trim_2 = $&drive5_trim_2"
echo "drive100_trim_2 = $&drive100_trim_2"
echo "boost_trim_3 = $&boost_trim_3"
echo "drive5_trim_3 = $&drive5_trim_3"
echo "drive100_trim_3 = $&drive100_trim_3"
echo "boost_trim_4 = $&boost_trim_4"
echo "drive5_trim_4 = $&drive5_trim_4"
echo "drive100_trim_4 = $&drive100_trim_4"
echo "boost_trim_5 = $&boost_trim_5"
echo "drive5_trim_5 = $&drive5_trim_5"
echo "drive100_trim_5 = $&drive100_trim_5"
echo "boost_conversion_0 = $&boost_conversion_0"
echo "drive5_conversion_0 = $&drive5_conversion_0"
echo "drive100_conversion_0 = $&drive100_conversion_0"
echo "boost_conversion_1 = $&boost_conversion_1"
echo "drive5_conversion_1 = $&drive5_conversion_1"
echo "drive100_conversion_1 = $&drive100_conversion_1"
echo "boost_conversion_2 = $&boost_conversion_2"
echo "drive5_conversion_2 = $&drive5_conversion_2"
echo "drive100_conversion_2 = $&drive100_conversion_2"
echo "boost_conversion_3 = $&boost_conversion_3"
echo "drive5_conversion_3 = $&drive5_conversion_3"
echo "drive100_conversion_3 = $&drive100_conversion_3"
.endc
.end
