* Stand-in for the bootstrapped switch that never opens: 100 ohm whatever sample does.
.subckt bootstrap_switch in out sample vdd vss
rswitch in out 100
.ends
