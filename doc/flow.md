# Logic flow

The SAR logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
`$FLOW_HOME`, platform sky130hd) from `flow/config.mk` and `flow/constraint.sdc`. Yosys reads
the SystemVerilog through read_slang. `flow/run.tcl` runs the flow into a run folder with
two cores, then `flow/report.tcl` reads the routed database in one OpenROAD session, extracts
it with OpenRCX once for each corner, and writes the timing and power reports that
`benches/flow.tcl` reads. The bench is the flow row's command in `signoff/demitra.toml`,
and `make flow` runs it into `build/flow`. It fails when the flow or a report fails, when
check_setup finds an unconstrained or unclocked endpoint, and when detailed routing's report
and the last count in its log disagree.

The clock is 32 MHz (31.25 ns). Every port budget counts from clk at the macro's pin,
because the comparator's decision time is measured from there, so the clock tree's latency
counts against the logic. The SDC derates every cell and net by 5%, early and late, and adds
0.1 ns of clock uncertainty. No budget follows the tree's mean arrival, so the SDC needs no
second reading after clock tree synthesis and the flow's own repair after the tree stays on.

| Port | Budget from clk at the pin | Load or driver |
|---|---|---|
| comp | arrives 4 ns after clk falls (the decision_time row) | kit nand2_1 of the SR latch |
| trim_mode, rst_n | arrive up to half a cycle after clk rises, and as early as the edge | buf_4 |
| dac_p, dac_n | reach the drivers within 6 ns of clk rising | 50 fF |
| sample, conv_en_b | settle 1 ns before clk falls, so that compclk never glitches | 12 fF, 6 fF |
| data, valid | settle half a cycle before the next rise | 10 fF |

The DAC lines' 6 ns come from the DAC settling bench at ss_cold. With its flip-flops
clocked late, so that the lines reached vdd/2 up to 9 ns after clk rose, every step still
settled within 0.011 LSB of its final value by the evaluation edge; at 11 ns it was
0.13 LSB and at 13 ns 1.3 LSB. The bench in the sign-off clocks its flip-flops 5 ns late,
so that its lines arrive at this budget (Design failures, "DAC lines late at the slow
corner").

| Corner | Liberty | OpenRCX rules | Judged |
|---|---|---|---|
| slow | ss_n40C_1v60 | max.calibre | setup and hold |
| fast | ff_n40C_1v95 | min.calibre | setup and hold |
| typical | tt_025C_1v80 | nom.calibre | power |

The flow repairs the slow and fast corners together (CORNERS = slow fast). The kit has no
Liberty at 1.62 or 1.98 V, so the nearest, 1.60 and 1.95 V, stand in. At 1.60 V a
flip-flop's clock-to-Q is slower at -40 C than at 100 C, which makes the cold library the
slow corner. A scratch copy of `flow/report.tcl` with the 100 C libraries (ss_100C_1v60
and ff_100C_1v95) read the routed logic of the CI run of 590ecb1 at 3.0303 ns of setup
slack and 0.1820 ns of hold slack, against 2.8296 and 0.1821 ns with the cold ones. The
cold slow library is therefore the worse for setup, and the two fast libraries give the
same hold slack within 0.1 ps. Power is OpenSTA's report_power at the typical corner with comp switching 0.5
times a cycle (one random decision), trim_mode and rst_n held, and every other net's
activity propagated from these and the clock. The clock tree is built from clkbuf_8 cells
(Design failures, "Clock tree over the power goal").

`signoff sim signoff/demitra.toml flow --corner tt` with these settings printed these
figures, all from the routed logic as OpenRCX extracted it:

| Row | Figure | Limit | Result |
|---|---|---|---|
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | 2.8296 |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.1821 |
| flow_route | flow.route_violations | 0 | 0 |
| power_logic | flow.power_uw | ≤ 200 µW | 142.16 |

On 6497050, whose logic adds the recharge frame after trim mode, the same command read
2.7534 ns of setup slack, 0.1741 ns of hold slack, no routing violation and 146.26 µW
(Design failures, "Recharge frame as a clock sink").

The worst setup path runs from clk through two clkbuf_8 levels (0.83 ns), a dfstp_1
(1.33 ns), an inverter and the port's buffer to dac_n[14] at 3.07 ns, against 5.9 ns. The
worst hold slack is trim_mode into its first flip-flop. With the converter's 46.28 µW (CI
run on c0280c4) the power goal reads 188.44 µW against 200 µW. One run of the flow and
its reports took 1.5 min of wall time and 2.0 min of CPU time under `signoff sim`. The
figures above come from that run on the merged design; the first run, with the DAC lines'
budget at 1.3 ns, missed setup by 1.4419 ns. The flow's own `make lvs` fails as installed and was not run, and no DRC was
run on the logic's GDS.

