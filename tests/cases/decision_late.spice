.subckt comparator_fixture inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd vss

* Decides on the wrong clock phase: comp follows the input while clk is high, so every
* decision is taken before the clk fall that the bench times.
rsource_p inp_drv inp 200
rsource_n inn_drv inn 200
rclock clk_drv clk 200
cclock clk vss 1f
bdecision decision vss v = (v(inp) - v(inn) > 0) ? v(vdd) : 0
bhold vss comp i = v(clk) > v(vdd) / 2 ? 1p * (v(decision) - v(comp)) / 1n : 0
chold comp vss 1p
rleak comp vss 1e15

.ends
