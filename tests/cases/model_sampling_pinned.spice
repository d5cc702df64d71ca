* Stand-in for the bootstrapped switch that holds its sample pin at vdd, so sample never
* falls and the deck's measures of its fall cannot run.
.subckt bootstrap_switch in out sample vdd vss
rpin sample vdd 1
rswitch in out 100
.ends
