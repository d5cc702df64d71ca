.subckt adc_core vinp vinn vref vdd vss clk sample conv_en_b comp dac_p0 dac_p1 dac_p2 dac_p3 dac_p4
+ dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0
+ dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13
+ dac_n14 dac_n15 dac_n16 trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0

* SAMPLING SWITCHES
xswitch_p vinp topp sample vdd vss bootstrap_switch
xswitch_n vinn topn sample vdd vss bootstrap_switch

* CAPACITOR ARRAYS
xarray_p topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 vss cdac
xarray_n topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 vss cdac

* BOTTOM-PLATE DRIVERS
* Width follows the half-group down to 16 units, so each bottom plate settles in about the same time.
xdriver_p0 dac_p0 bp0 vref vdd vss dac_driver size=8
xdriver_p1 dac_p1 bp1 vref vdd vss dac_driver size=8
xdriver_p2 dac_p2 bp2 vref vdd vss dac_driver size=4
xdriver_p3 dac_p3 bp3 vref vdd vss dac_driver size=4
xdriver_p4 dac_p4 bp4 vref vdd vss dac_driver size=2
xdriver_p5 dac_p5 bp5 vref vdd vss dac_driver size=2
xdriver_p6 dac_p6 bp6 vref vdd vss dac_driver size=1
xdriver_p7 dac_p7 bp7 vref vdd vss dac_driver size=1
xdriver_p8 dac_p8 bp8 vref vdd vss dac_driver size=1
xdriver_p9 dac_p9 bp9 vref vdd vss dac_driver size=1
xdriver_p10 dac_p10 bp10 vref vdd vss dac_driver size=1
xdriver_p11 dac_p11 bp11 vref vdd vss dac_driver size=1
xdriver_p12 dac_p12 bp12 vref vdd vss dac_driver size=1
xdriver_p13 dac_p13 bp13 vref vdd vss dac_driver size=1
xdriver_p14 dac_p14 bp14 vref vdd vss dac_driver size=1
xdriver_p15 dac_p15 bp15 vref vdd vss dac_driver size=1
xdriver_p16 dac_p16 bp16 vref vdd vss dac_driver size=1
xdriver_n0 dac_n0 bn0 vref vdd vss dac_driver size=8
xdriver_n1 dac_n1 bn1 vref vdd vss dac_driver size=8
xdriver_n2 dac_n2 bn2 vref vdd vss dac_driver size=4
xdriver_n3 dac_n3 bn3 vref vdd vss dac_driver size=4
xdriver_n4 dac_n4 bn4 vref vdd vss dac_driver size=2
xdriver_n5 dac_n5 bn5 vref vdd vss dac_driver size=2
xdriver_n6 dac_n6 bn6 vref vdd vss dac_driver size=1
xdriver_n7 dac_n7 bn7 vref vdd vss dac_driver size=1
xdriver_n8 dac_n8 bn8 vref vdd vss dac_driver size=1
xdriver_n9 dac_n9 bn9 vref vdd vss dac_driver size=1
xdriver_n10 dac_n10 bn10 vref vdd vss dac_driver size=1
xdriver_n11 dac_n11 bn11 vref vdd vss dac_driver size=1
xdriver_n12 dac_n12 bn12 vref vdd vss dac_driver size=1
xdriver_n13 dac_n13 bn13 vref vdd vss dac_driver size=1
xdriver_n14 dac_n14 bn14 vref vdd vss dac_driver size=1
xdriver_n15 dac_n15 bn15 vref vdd vss dac_driver size=1
xdriver_n16 dac_n16 bn16 vref vdd vss dac_driver size=1

* REFERENCE DECOUPLING
xdecap vref vss vref_decap

* COMPARATOR AND TRIM
xclock_gate clk conv_en_b vss vss vdd vdd compclk sky130_fd_sc_hd__nor2_1
xcomparator topp topn compclk outp outn dip din vdd vss comparator
xtrim dip din trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd vss trim_array

* SR LATCH
* Holds the decision while the comparator resets, so comp is stable at the next rising clk.
xlatch_set outp compb vss vss vdd vdd comp sky130_fd_sc_hd__nand2_1
xlatch_reset outn comp vss vss vdd vdd compb sky130_fd_sc_hd__nand2_1

.ends adc_core
