.subckt comparator_fixture inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd vss
+ tau_up_high=2n tau_down_high=1n tau_up_low=1n tau_down_low=3n

* Trip point +20 mV with sign high and -30 mV with sign low. comp tracks the decision
* while clk is low through an RC whose time constant depends on the edge and the sign,
* so each delay is tau ln 2 from clk at vdd/2.
rsource_p inp_drv inp 200
rsource_n inn_drv inn 200
rclock clk_drv clk 200
cclock clk vss 1f
bdecision decision vss v = (v(inp) - v(inn) > (v(sign) > v(vdd) / 2 ? 20m : -30m)) ? v(vdd) : 0
bhold vss comp i = v(clk) < v(vdd) / 2 ? (v(decision) > v(comp) ? 1p * (v(decision) - v(comp)) / (v(sign) > v(vdd) / 2 ? tau_up_high : tau_up_low) : 1p * (v(decision) - v(comp)) / (v(sign) > v(vdd) / 2 ? tau_down_high : tau_down_low)) : 0
chold comp vss 1p
rleak comp vss 1e15

.ends
