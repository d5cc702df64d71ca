DAC settling: the bottom-plate steps of a conversion, both sides switching

.include benches/reference_board.spice
.include spice/cdac.spice
.include spice/adc_core.spice

.param period=31.25n

* SUPPLIES AND REFERENCE
* The flip-flops that drive the DAC have a supply of their own.
vsupply vdd 0 {vdd}
vsupply_logic vdd_logic 0 {vdd}
vreference vref_pin 0 {vref}
xboard vref_pin vref 0 reference_board

* INPUTS AND CONTROL
vinp inp_drv 0 {vcm}
vinn inn_drv 0 {vcm}
rsource_p inp_drv vinp 200
rsource_n inn_drv vinn 200
vclock clk_drv 0 pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
rclock clk_drv clk 200

* The flip-flops' clock comes 5 ns late, so that the DAC lines reach vdd/2 about 6 ns after
* clk rises (0.98 ns clock to Q at ss_cold), the latest that the logic's flow allows them.
vclock_logic clk_logic_drv 0 pulse({vdd} 0 {period/2+5n} 100p 100p {period/2-100p} {period})
rclock_logic clk_logic_drv clk_logic 200
vsample sample_drv 0 pwl(0 {vdd} {2*period} {vdd} {2*period+100p} 0)
rsample sample_drv sample 200
venable enable_drv 0 pwl(0 {vdd} {2*period} {vdd} {2*period+100p} 0)
renable enable_drv conv_en_b 200
vtrim trim_drv 0 0
rtrim trim_drv trim 1k

* DAC PATTERN
* The top plates track for two cycles, in which the first clk edge loads the flip-flops.
* Step k then switches group k at the rising edge of cycle 3 + 2k, alternating in
* direction: on even steps the P side's A half falls and the N side's B half rises, on odd
* steps the mirror, so that each side's pull-up and pull-down are both timed. Step 8 takes
* the single unit off the P side. The cycle after each step holds it, so that the next clk
* fall reads the settled value.
.param setup={period/4}
vhigh held_high 0 {vdd}
vlow held_low 0 0
vd_p0 d_p0 0 pwl(0 0 {3*period-setup} 0 {3*period-setup+100p} {vdd})
vd_n1 d_n1 0 pwl(0 {vdd} {3*period-setup} {vdd} {3*period-setup+100p} 0)
vd_n2 d_n2 0 pwl(0 0 {5*period-setup} 0 {5*period-setup+100p} {vdd})
vd_p3 d_p3 0 pwl(0 {vdd} {5*period-setup} {vdd} {5*period-setup+100p} 0)
vd_p4 d_p4 0 pwl(0 0 {7*period-setup} 0 {7*period-setup+100p} {vdd})
vd_n5 d_n5 0 pwl(0 {vdd} {7*period-setup} {vdd} {7*period-setup+100p} 0)
vd_n6 d_n6 0 pwl(0 0 {9*period-setup} 0 {9*period-setup+100p} {vdd})
vd_p7 d_p7 0 pwl(0 {vdd} {9*period-setup} {vdd} {9*period-setup+100p} 0)
vd_p8 d_p8 0 pwl(0 0 {11*period-setup} 0 {11*period-setup+100p} {vdd})
vd_n9 d_n9 0 pwl(0 {vdd} {11*period-setup} {vdd} {11*period-setup+100p} 0)
vd_n10 d_n10 0 pwl(0 0 {13*period-setup} 0 {13*period-setup+100p} {vdd})
vd_p11 d_p11 0 pwl(0 {vdd} {13*period-setup} {vdd} {13*period-setup+100p} 0)
vd_p12 d_p12 0 pwl(0 0 {15*period-setup} 0 {15*period-setup+100p} {vdd})
vd_n13 d_n13 0 pwl(0 {vdd} {15*period-setup} {vdd} {15*period-setup+100p} 0)
vd_n14 d_n14 0 pwl(0 0 {17*period-setup} 0 {17*period-setup+100p} {vdd})
vd_p15 d_p15 0 pwl(0 {vdd} {17*period-setup} {vdd} {17*period-setup+100p} 0)
vd_p16 d_p16 0 pwl(0 0 {19*period-setup} 0 {19*period-setup+100p} {vdd})

* FLIP-FLOPS
* A flip-flop for every bottom-plate input, as the logic has. The idle ones hold their
* starting level: A halves and the single unit at vref (input low), B halves at vss.
xflop_p0 clk_logic d_p0 0 0 vdd_logic vdd_logic dac_p0 sky130_fd_sc_hd__dfxtp_1
xflop_p1 clk_logic held_high 0 0 vdd_logic vdd_logic dac_p1 sky130_fd_sc_hd__dfxtp_1
xflop_p2 clk_logic held_low 0 0 vdd_logic vdd_logic dac_p2 sky130_fd_sc_hd__dfxtp_1
xflop_p3 clk_logic d_p3 0 0 vdd_logic vdd_logic dac_p3 sky130_fd_sc_hd__dfxtp_1
xflop_p4 clk_logic d_p4 0 0 vdd_logic vdd_logic dac_p4 sky130_fd_sc_hd__dfxtp_1
xflop_p5 clk_logic held_high 0 0 vdd_logic vdd_logic dac_p5 sky130_fd_sc_hd__dfxtp_1
xflop_p6 clk_logic held_low 0 0 vdd_logic vdd_logic dac_p6 sky130_fd_sc_hd__dfxtp_1
xflop_p7 clk_logic d_p7 0 0 vdd_logic vdd_logic dac_p7 sky130_fd_sc_hd__dfxtp_1
xflop_p8 clk_logic d_p8 0 0 vdd_logic vdd_logic dac_p8 sky130_fd_sc_hd__dfxtp_1
xflop_p9 clk_logic held_high 0 0 vdd_logic vdd_logic dac_p9 sky130_fd_sc_hd__dfxtp_1
xflop_p10 clk_logic held_low 0 0 vdd_logic vdd_logic dac_p10 sky130_fd_sc_hd__dfxtp_1
xflop_p11 clk_logic d_p11 0 0 vdd_logic vdd_logic dac_p11 sky130_fd_sc_hd__dfxtp_1
xflop_p12 clk_logic d_p12 0 0 vdd_logic vdd_logic dac_p12 sky130_fd_sc_hd__dfxtp_1
xflop_p13 clk_logic held_high 0 0 vdd_logic vdd_logic dac_p13 sky130_fd_sc_hd__dfxtp_1
xflop_p14 clk_logic held_low 0 0 vdd_logic vdd_logic dac_p14 sky130_fd_sc_hd__dfxtp_1
xflop_p15 clk_logic d_p15 0 0 vdd_logic vdd_logic dac_p15 sky130_fd_sc_hd__dfxtp_1
xflop_p16 clk_logic d_p16 0 0 vdd_logic vdd_logic dac_p16 sky130_fd_sc_hd__dfxtp_1
xflop_n0 clk_logic held_low 0 0 vdd_logic vdd_logic dac_n0 sky130_fd_sc_hd__dfxtp_1
xflop_n1 clk_logic d_n1 0 0 vdd_logic vdd_logic dac_n1 sky130_fd_sc_hd__dfxtp_1
xflop_n2 clk_logic d_n2 0 0 vdd_logic vdd_logic dac_n2 sky130_fd_sc_hd__dfxtp_1
xflop_n3 clk_logic held_high 0 0 vdd_logic vdd_logic dac_n3 sky130_fd_sc_hd__dfxtp_1
xflop_n4 clk_logic held_low 0 0 vdd_logic vdd_logic dac_n4 sky130_fd_sc_hd__dfxtp_1
xflop_n5 clk_logic d_n5 0 0 vdd_logic vdd_logic dac_n5 sky130_fd_sc_hd__dfxtp_1
xflop_n6 clk_logic d_n6 0 0 vdd_logic vdd_logic dac_n6 sky130_fd_sc_hd__dfxtp_1
xflop_n7 clk_logic held_high 0 0 vdd_logic vdd_logic dac_n7 sky130_fd_sc_hd__dfxtp_1
xflop_n8 clk_logic held_low 0 0 vdd_logic vdd_logic dac_n8 sky130_fd_sc_hd__dfxtp_1
xflop_n9 clk_logic d_n9 0 0 vdd_logic vdd_logic dac_n9 sky130_fd_sc_hd__dfxtp_1
xflop_n10 clk_logic d_n10 0 0 vdd_logic vdd_logic dac_n10 sky130_fd_sc_hd__dfxtp_1
xflop_n11 clk_logic held_high 0 0 vdd_logic vdd_logic dac_n11 sky130_fd_sc_hd__dfxtp_1
xflop_n12 clk_logic held_low 0 0 vdd_logic vdd_logic dac_n12 sky130_fd_sc_hd__dfxtp_1
xflop_n13 clk_logic d_n13 0 0 vdd_logic vdd_logic dac_n13 sky130_fd_sc_hd__dfxtp_1
xflop_n14 clk_logic d_n14 0 0 vdd_logic vdd_logic dac_n14 sky130_fd_sc_hd__dfxtp_1
xflop_n15 clk_logic held_high 0 0 vdd_logic vdd_logic dac_n15 sky130_fd_sc_hd__dfxtp_1
xflop_n16 clk_logic held_low 0 0 vdd_logic vdd_logic dac_n16 sky130_fd_sc_hd__dfxtp_1

* CONVERTER CORE
xcore vinp vinn vref vdd 0 clk sample conv_en_b comp dac_p0 dac_p1 dac_p2 dac_p3 dac_p4 dac_p5
+ dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 dac_p12 dac_p13 dac_p14 dac_p15 dac_p16 dac_n0 dac_n1
+ dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 dac_n12 dac_n13 dac_n14
+ dac_n15 dac_n16 trim trim trim trim trim trim adc_core
xcapture clk comp 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__dfxtp_1
cw_comp comp 0 10f

.control
set num_threads=1
* reltol=1e-4 halves the run and moved the error of the largest step by 0.007 LSB
* against 1e-5 at ss_cold.
save v(xcore.topp) v(xcore.topn) v(vref) v(vref_pin)
* The kit's well diodes carry about 1e-11 ohm of series resistance under ngspice, which
* stops the transient, so it is set to zero (spice/well_diodes.tcl).
altermod xcore.xswitch_p.xdpw:diodeint rs=0
altermod xcore.xswitch_n.xdpw:diodeint rs=0
altermod xcore.xswitch_p.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
altermod xcore.xswitch_n.xdps:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
tran 50p 656.25n 0 200p
let top = v(xcore.topp) - v(xcore.topn)
let droop = v(vref_pin) - v(vref)

* SETTLING AT EACH EVALUATION EDGE
* The error of step k is the differential top plate at the clk fall of its cycle less the
* same at the next clk fall. Droop is the
* largest difference of vref from its source at those edges, either sign.
let period = 31.25n
let lsb = 2 * v(vref_pin)[0] / 1024
let worst = 0
let worst_droop = 0
let k = 0
while k < 9
  let early = (3 + 2*k) * period + period/2 + 50p
  let late = early + period
  set step = "$&k"
  meas tran early_$step find top at=$&early
  meas tran late_$step find top at=$&late
  meas tran droop_$step find droop at=$&early
  let error = (early_$step - late_$step) / lsb
  echo "error_lsb_step$step = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  if abs(droop_$step) > worst_droop
    let worst_droop = abs(droop_$step)
  end
  let k = k + 1
end
echo "error_lsb = $&worst"
let droop_mv = worst_droop * 1000
echo "vref_droop_mv = $&droop_mv"
.endc
.end
