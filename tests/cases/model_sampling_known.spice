* Stand-in for the bootstrapped switch with a known sampling instant. Its own copy of
* sample falls through 1k into 10 pF, and it opens when that copy falls below
* vdd/2 exp(-0.2 (v(in) - 0.9)), 6.93 + 2 (v(in) - 0.9) ns after sample crosses vdd/2.
* 10 fF from the falling copy to the output injects a step as it opens. R_on is 100 ohm.
.subckt bootstrap_switch in out sample vdd vss
bcopy copy_drv vss v = v(sample, vss)
rdelay copy_drv copy 1k
cdelay copy vss 10p
bswitch in out i = (v(in) - v(out)) / 100 * (1 + tanh((v(copy) - v(vdd) / 2 * exp(-0.2 * (v(in) - 0.9))) / 0.005)) / 2
cinject copy out 10f
.ends
