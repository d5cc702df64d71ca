* Stand-ins with known capacitances for the model's array deck: ideal 20 fF units, 2 fF
* on the switch's output and 6 fF on each comparator input, ideal inverters for the drivers.
.subckt cdac_unit top bot vss
cunit top bot 20f
.ends

.subckt bootstrap_switch in out sample vdd vss
cswitch out vss 2f
.ends

.subckt comparator inp inn clk outp outn dip din vdd vss
cinput_p inp vss 6f
cinput_n inn vss 6f
.ends

.subckt trim_array dip din sign mag4 mag3 mag2 mag1 mag0 vdd vss
.ends

.subckt dac_driver in out vref vdd vss size=1
* An ideal inverter between vref and vss.
bdrive out vss v = v(in) < 0.9 ? v(vref) : 0
.ends

.subckt vref_decap vref vss
.ends

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
