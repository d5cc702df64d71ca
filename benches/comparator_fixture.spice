.subckt comparator_fixture inp_drv inn_drv clk_drv comp sign mag4 mag3 mag2 mag1 mag0 vdd vss

* SOURCE AND SAMPLING ARRAY
* The MIM stands for the whole capacitor array that the comparator sees (Ct a side).
rsource_p inp_drv inp 200
rsource_n inn_drv inn 200
xarray_p inp vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1
xarray_n inn vss sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* CLOCK GATE
* conv_en_b is held low, so the comparator evaluates while clk is low.
rclock clk_drv clk 200
xclock_gate clk vss vss vss vdd vdd compclk sky130_fd_sc_hd__nor2_1

* COMPARATOR AND TRIM
xcomparator inp inn compclk outp outn dip din vdd vss comparator
xtrim dip din sign mag4 mag3 mag2 mag1 mag0 vdd vss trim_array

* SR LATCH
xlatch_set outp compb vss vss vdd vdd comp sky130_fd_sc_hd__nand2_1
xlatch_reset outn comp vss vss vdd vdd compb sky130_fd_sc_hd__nand2_1

* LOGIC INPUT
xcapture clk comp vss vss vdd vdd capture sky130_fd_sc_hd__dfxtp_1
cw_comp comp vss 10f

.ends
