* Stand-in for the bootstrapped switch with a known on-resistance, 100 ohm at 0.9 V rising
* by 50 ohm a volt of the input, always on.
.subckt bootstrap_switch in out sample vdd vss
bswitch in out i = (v(in) - v(out)) / (100 + 50 * (v(in) - 0.9))
.ends
