.subckt comparator_fixture inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd vss

* comp stuck low, whatever the input
rsource_p inp_drv inp 200
rsource_n inn_drv inn 200
rclock clk_drv clk 200
cclock clk vss 1f
rstuck comp vss 1k

.ends
