.subckt sar_digital clk rst_n trim_mode comp sample conv_en_b dac_p0 dac_p1 dac_p2 dac_p3 dac_p4
+ dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0
+ dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13
+ dac_n14 dac_n15 dac_n16 data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid vdd vss

* CORNER TIMING
* The logic_* parameters come from spice/logic_timing.lib, which the bench includes with
* the section of its corner. They are the kit's Liberty figures at that corner.

* INPUT BRIDGES
* Delay of a kit buf_2, for the buffer ahead of every flip-flop pin
ain [clk rst_n trim_mode comp] [clk_d rst_n_d trim_mode_d comp_d] sar_digital_in
.model sar_digital_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={logic_in_rise} fall_delay={logic_in_fall}

* LOGIC
* The library is loaded from the folder ngspice runs in, so the bench must place
* a link named sar_cosim.so there that points to build/sar_cosim.so.
* The delay is the clock-to-Q of a kit dfxtp_1 into a size-8 dac_driver, the heaviest
* output, so the lighter outputs switch a little late.
acore [clk_d rst_n_d trim_mode_d comp_d] [sample_d conv_en_b_d data9_d data8_d data7_d data6_d
+ data5_d data4_d data3_d data2_d data1_d data0_d valid_d dac_p16_d dac_p15_d dac_p14_d dac_p13_d
+ dac_p12_d dac_p11_d dac_p10_d dac_p9_d dac_p8_d dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d
+ dac_p2_d dac_p1_d dac_p0_d dac_n16_d dac_n15_d dac_n14_d dac_n13_d dac_n12_d dac_n11_d dac_n10_d
+ dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d]
+ sar_digital_core
.model sar_digital_core d_cosim simulation="./sar_cosim.so" delay={logic_clock_to_q}

* OUTPUT BRIDGES
* Edges of a kit dfxtp_1 output, into a size-8 dac_driver on the DAC lines and into a
* switch or gate input on the others. The outputs swing from ground, not from the vss pin.
aout [sample_d conv_en_b_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d
+ data0_d valid_d] [sample conv_en_b data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid] sar_digital_out
.model sar_digital_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={logic_out_rise} t_fall={logic_out_fall}
adac [dac_p16_d dac_p15_d dac_p14_d dac_p13_d dac_p12_d dac_p11_d dac_p10_d dac_p9_d dac_p8_d
+ dac_p7_d dac_p6_d dac_p5_d dac_p4_d dac_p3_d dac_p2_d dac_p1_d dac_p0_d dac_n16_d dac_n15_d
+ dac_n14_d dac_n13_d dac_n12_d dac_n11_d dac_n10_d dac_n9_d dac_n8_d dac_n7_d dac_n6_d dac_n5_d
+ dac_n4_d dac_n3_d dac_n2_d dac_n1_d dac_n0_d] [dac_p16 dac_p15 dac_p14 dac_p13 dac_p12 dac_p11
+ dac_p10 dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n16 dac_n15
+ dac_n14 dac_n13 dac_n12 dac_n11 dac_n10 dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2
+ dac_n1 dac_n0] sar_digital_dac
.model sar_digital_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={logic_dac_rise} t_fall={logic_dac_fall}

.ends sar_digital
