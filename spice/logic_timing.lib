* Typed by spice/logic_timing.tcl from the kit's sky130_fd_sc_hd Liberty:
* tclsh spice/logic_timing.tcl > spice/logic_timing.lib. Do not edit.

.lib tt
* sky130_fd_sc_hd__tt_025C_1v80.lib
.param logic_in_rise=117p logic_in_fall=144p logic_clock_to_q=600p
.param logic_dac_rise=782p logic_dac_fall=384p
.param logic_out_rise=117p logic_out_fall=68p
.endl tt

.lib ss_cold
* sky130_fd_sc_hd__ss_n40C_1v60.lib
.param logic_in_rise=195p logic_in_fall=270p logic_clock_to_q=1329p
.param logic_dac_rise=1610p logic_dac_fall=554p
.param logic_out_rise=236p logic_out_fall=104p
.endl ss_cold

.lib ff_hot
* sky130_fd_sc_hd__ff_100C_1v95.lib
.param logic_in_rise=84p logic_in_fall=98p logic_clock_to_q=393p
.param logic_dac_rise=548p logic_dac_fall=328p
.param logic_out_rise=84p logic_out_fall=58p
.endl ff_hot
