# Demitra

Demitra is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for the baseband of a
low-power radio receiver. Full scale is ±1.2 V differential around a 0.9 V common mode, so
one LSB is 2.34 mV, and it runs from 1.62 to 1.98 V over -40 to 85 °C with a 1.2 V reference
and a 32 MHz clock. Each input is sampled on the top plate of its own binary-weighted MIM
array through a bootstrapped switch, and ten decisions of a three-stage dynamic latch resolve
ten bits in 16 clock cycles. The latch's offset is trimmed on the tester to within 2 mV by MOS
capacitors switched onto one of its Di nodes, and every figure below is taken with that trim
array in place and measured by slow transient ramps.

```
             vref           vdd  vss              trim_sign trim_mag[4:0]
              |              |    |                       |
vinp --> bootstrap_switch --> topp ---+---> inp                    |
              ^                       |                   v
            sample          cdac P <- 17 dac_driver   comparator + trim_array --> SR latch --> comp
                                      ^ dac_p[16:0]       ^ compclk = NOR(clk, conv_en_b)     |
vinn --> bootstrap_switch --> topn ---+---> inn                                               v
                            cdac N <- 17 dac_driver <- dac_n[16:0] <----------------- sar_logic
                                                                   clk, rst_n, trim_mode ->  |
                                                                            data[9:0], valid <+
```

The datasheet is `doc/datasheet.md`, and the real-number model is described in
`doc/model.rst`.

## Blocks

| Block | Source | Form |
|---|---|---|
| comparator | cells/comparator.sch, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench |
| trim_array | cells/trim_array.sch, typed by cells/trim_array.tcl, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench |
| bootstrap_switch | cells/bootstrap_switch.sch, typed by cells/bootstrap_switch.tcl | xschem leaf |
| dac_driver | cells/dac_driver.sch | xschem leaf, sized by a parameter |
| cdac_unit | cells/cdac_unit.sch | xschem leaf, one 3 µm × 3 µm cap_mim_m3_1 |
| vref_decap | cells/vref_decap.sch | xschem leaf |
| cdac | spice/cdac.spice, typed by spice/cdac.tcl | 511 unit instances a side, the top plate's straps and spine from the drawn array, and an estimated route to the switch and comparator |
| adc_core | spice/adc_core.spice | hand-written SPICE, kit nand2 SR latch and nor2 |
| sar_logic | rtl/sar_logic.sv | SystemVerilog, run through d_cosim (rtl/sar_cosim.sv) |
| logic flow | flow/config.mk, flow/constraint.sdc, flow/run.tcl, flow/report.tcl | the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on sar_logic |
| logic bridges | spice/sar_digital.spice, timed by spice/logic_timing.lib | XSPICE bridges with each corner's Liberty figures, typed by spice/logic_timing.tcl |
| trim procedure | trim/trim.tcl | Tcl, with a comparator tester and a converter tester |
| model | model/demitra.sv, fitted by model/fit.tcl and model/blocks.tcl | real-number SystemVerilog in Icarus around the unchanged sar_logic (`doc/model.rst`) |

Files typed by a script say so in their first lines and are committed beside the script.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 32 MHz, one conversion every 16 cycles |
| rst_n | in | asynchronous reset, active low |
| trim_mode | in | one comparator decision a cycle on data[0] |
| trim_sign, trim_mag[4:0] | in | signed trim code, -31 to +31 |
| data[9:0] | out | offset-binary code, valid in cycle 15 |
| valid | out | high for one cycle with each new result |

In trim mode a decision made in cycle n is shown on data[0] with valid high in cycle n+1,
so a tester that changes the trim code must discard the decision in flight. Every 16 cycles
the logic takes sample low for one cycle and idles the comparator for two, so that the
bootstrapped switch recharges during a long trim search.

## Layout

The comparator and its trim array are drawn by `layout/comparator.tcl`, a Magic script that
`make layout` runs into `build/gds/comparator.gds` and `build/gds/trim_array.gds`. It places
the kit's own device cells and draws every wire as a box, and it writes no GDS when wires
of different nets come too close. `make picture` draws the picture below from the GDS
through KLayout.

![The drawn comparator (left) and trim array (right)](doc/comparator_layout.png)

- The input pair is one row of fingers: a dummy, M1a, M2a, the tail M0, M2b, M1b and a
  dummy, so that both sides have their centroid on the tail. A p-tap ring surrounds it.
- The rest of the comparator is mirrored about the axis through M0, with equal dip and din
  tracks in every channel.
- In the trim array the dip units fill the row below the Di channel and the din units the
  row above. Along the rows the bits are interleaved and split evenly about the axis. Dip
  and din units are not interleaved within a row, because the first array did so and its
  gate stubs coupled dip to din by 8.5 fF.
- Each cell has a p-tap rail along its bottom and an n-well tap rail along its pfet row,
  and every pin is labelled on metal in the cell's top level.

`signoff/comparator.toml` judges both cells as drawn: DRC in KLayout and Magic, LVS,
extraction, and the decision bench on the extracted netlists. `signoff/demitra.toml` names
both layouts, so every bench of the converter simulates the extracted cells. Each Di node
carries about 21 fF of extracted wiring (7.3 fF in the comparator, 13.5 fF in the trim
array). The trim unit is a native nfet_03v3_nvt of 0.42 µm by 0.5 µm, the kit's smallest,
and the units sit 1.4 µm apart along the rows. Its size and the decode sizes are set once,
in `cells/trim_sizes.tcl`, which both the schematic's script and the layout script read.

One side's capacitor array is drawn by `layout/cdac_array.tcl` for its top-plate
parasitic only. `make cdac-array`, part of `make all`, runs it into `build/cdac_array`.

- The 511 units stand in rows of 16, and each half-group has rows of its own, so that the
  units of one bottom-plate node share one metal3 plate at a 3.84 µm pitch. Capm keeps
  1.34 µm from another node's metal3 (capm.11), so the plates of different nodes are
  0.4 µm apart and their rows 5.28 µm. The array is 69.4 µm by 139.0 µm.
- A 0.6 µm metal4 strap runs along each row over a capm contact strip, inside the plate,
  and a 0.8 µm spine over the first column joins the rows. The route on to the switch and
  the comparator is not drawn.
- The script stops on a Magic DRC error, or when the extraction does not join all 511
  units to the top plate and the 17 bottom plates. It prints the top plate's capacitance to the
  substrate (10.60 fF a side), which `spice/cdac.tcl` types in, and the target fails when
  the two differ. The array has no LVS and is not simulated as extracted.

## Logic flow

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
slow corner. A scratch copy of `flow/report.tcl` with the 100 C libraries read the routed
logic at -1.1077 ns of setup slack and 0.1787 ns of hold slack, so both cold libraries are
the worse ones. Power is OpenSTA's report_power at the typical corner with comp switching 0.5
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

The worst setup path runs from clk through two clkbuf_8 levels (0.83 ns), a dfstp_1
(1.33 ns), an inverter and the port's buffer to dac_n[14] at 3.07 ns, against 5.9 ns. The
worst hold slack is trim_mode into its first flip-flop. With the converter's 46.28 µW (CI
run on c0280c4) the power goal reads 188.44 µW against 200 µW. One run of the flow and
its reports took 1.5 min of wall time and 2.0 min of CPU time under `signoff sim`. The
figures above come from that run on the merged design; the first run, with the DAC lines'
budget at 1.3 ns, missed setup by 1.4419 ns. The flow's own `make lvs` fails as installed and was not run, and no DRC was
run on the logic's GDS.

## Results

Figures from the CI run of `.ci/run` on a clean clone of c0280c4 (`signoff run
signoff/demitra.toml`, part of `make test`). The comparator and trim array are simulated
from Magic's extraction of the drawn cells (each run's `cells.spice` holds the extracted
subcircuits), every other block from its schematic with junction areas and estimated wire
loads, and the top plate's straps from the drawn array. signoff's own table labels every
figure of this kind-models configuration "schematic". The SNDR is the real-number model's
figure, with every parameter fitted in the same run from transistor decks at that corner
and sample. The logic rows come from Icarus and the flow rows from the routed logic. A row
with mismatch samples gives the range over its samples.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| offset_trimmed | trim.offset_after_mv, 16 samples | ±2 mV | -0.688 to 0.663 | -0.487 to 0.562 | -0.738 to 0.887 |
| offset_untrimmed | trim.offset_before_mv, 1 sigma of 16 samples | datasheet, no limit | 5.083 | 4.974 | 5.386 |
| trim_range_up | trimrange.range_up_mv | ≥ 25 mV | 37.75 | 30.95 | 41.45 |
| trim_range_down | trimrange.range_down_mv | ≥ 25 mV | 38.30 | 31.50 | 42.30 |
| trim_step_max | trimrange.step_max_mv | ≤ 3 mV | 1.50 | 1.25 | 1.60 |
| trim_monotonic | trimrange.step_min_mv | ≥ 0 mV | 1.00 | 0.80 | 0.90 |
| decision_time | decision.t_decide_ns | ≤ 4 ns | 2.328 | 3.375 | 1.840 |
| noise (stretch) | noise.input_noise_mv, an estimate from .noise | ≤ 0.6 mV rms | 0.356 | 0.287 | 0.416 |
| convert_typical | converter.code_error_lsb, nominal devices | ≤ 4 LSB | 1 | – | – |
| convert | converter.code_error_lsb, 3 samples | ≤ 4 LSB | 1 | 1 | 1 |
| model_agreement | converter.model_error_lsb, 3 samples | ≤ 1 LSB | 0 to 1 | 1 | 0 to 1 |
| power_analog | converter.power_uw | ≤ 200 µW | 46.28 | – | – |
| sndr, sndr_stretch | model.sndr_db, 3 samples | ≥ 56 dB, stretch 59 dB | 59.78 to 59.97 | 60.30 to 60.34 | 59.52 to 59.65 |
| logic_bench | logic.failures | 0 | 0 | – | – |
| logic_reset | logic.reset_unknowns | 0 | 0 | – | – |
| flow_setup | flow.setup_slack_ns, slow and fast corners | ≥ 0 ns | 2.8296 | – | – |
| flow_hold | flow.hold_slack_ns, slow and fast corners | ≥ 0 ns | 0.1821 | – | – |
| flow_route | flow.route_violations | 0 | 0 | – | – |
| power_logic | flow.power_uw | ≤ 200 µW | 142.16 | – | – |
| power_total_uw (goal) | power_analog + power_logic | ≤ 200 µW | 188.44 | – | – |

The project's own rows, from the same run:

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| converter_offset | converter.residual_offset_mv, 3 samples | ±2 mV | -0.712 to -0.013 | -0.062 to 0.462 | -0.538 to -0.162 |
| dac_settling | dac_settling.error_lsb, DAC lines 6 ns after clk | ≤ 0.25 LSB | 0.0056 | 0.0055 | 0.0054 |
| top_plate_parasitic_p, _n | converter.cp_p_units, cp_n_units, 3 samples | ≤ 2 Cu at ff_hot | – | – | 1.863 to 1.921, 1.861 to 1.898 |
| trim_step_target | trimrange.step_max_mv | ≤ 1.9 mV | 1.50 | 1.25 | 1.60 |
| comparator_memory | trim.hysteresis_after_mv, 16 samples | ±0.25 mV | -0.025 to 0.025 | -0.025 to 0.025 | -0.025 to 0.025 |

`signoff run signoff/comparator.toml` in the same CI run judged the drawn cells alone:
DRC, LVS and extraction passed, decision_time on the extracted cells with extracted kit
cells read 2.378, 3.450 and 1.876 ns at tt, ss_cold and ff_hot, and the planted layout
fault was caught (SIGNOFF PASS). The decision time at ss_cold meets the 4 ns row but not
the 3 ns that the cycle budget aims at.

At tt with nominal devices the converter trimmed itself to code -1 (residual offset
-0.637 mV) and read 973, 51, 768, 256, 563 and 460 against the ideal 972, 51, 767, 256, 563
and 460. Its analog power of 46.28 µW split into 22.70 µW from vdd and 23.58 µW of
reference charge. The largest settling error at an evaluation edge was 0.0032 LSB and the
worst vref droop 0.045 mV. The switch stress target breaks the switch's voltage rule at
both corners, and both misses are listed in `signoff/pending` with their figures.

### Model

The model's figures below come from `signoff sim signoff/demitra.toml model --corner C` on
the same circuits; the CI run above printed the same SNDR on every sample. The SNDR is the model's own figure (model, not transistors),
and every parameter behind it was fitted in the same run from transistor decks at that
corner and sample (`doc/model.rst`), with the comparator and trim array extracted and the
other blocks as schematics. The first table is with nominal devices (`--samples 0`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.sndr_db (≥ 56 dB, stretch 59 dB) | 60.00 | 60.25 | 59.73 |
| trim code found on the model | 0 | 0 | 0 |
| offset0_mv | -0.788 | -0.638 | -0.838 |
| step_up0_mv, step_down0_mv | 0.95, 1.45 | 0.85, 1.15 | 0.95, 1.55 |
| step_up4_mv, step_down4_mv | 20.65, 21.25 | 17.15, 17.55 | 22.45, 23.25 |
| t0_ns, tau_latch_ns | 1.715, 0.054 | 2.505, 0.075 | 1.400, 0.038 |
| noise_mv (an estimate from .noise) | 0.356 | 0.287 | 0.416 |
| one unit (cap_p16_ff), cp_p_ff, cp_n_ff | 19.85, 30.57, 30.45 | 23.48, 31.19, 31.08 | 16.61, 31.46, 31.34 |
| ron0_ohm, ron1_ohm_per_v, ron2_ohm_per_v2 | 103.6, 9.0, -3.7 | 109.2, 15.5, -3.8 | 108.4, 6.1, -3.6 |
| comparator tester cycles | 202 | 191 | 202 |
| single-thread minutes | 1.4 | 1.4 | 1.3 |

With three mismatch samples (`--samples 3 -j 2`) sndr read 59.78 to 59.97 dB at tt,
60.30 to 60.34 dB at ss_cold and 59.52 to 59.65 dB at ff_hot, so both sndr rows were met
on every sample at every corner. The model trimmed itself to codes -1, -2 and 5 at tt,
-2, -3 and 6 at ss_cold, and -2, -2 and 5 at ff_hot.

`signoff sim signoff/demitra.toml converter --corner tt --samples 0` fitted the model's DC
figures from its own netlist and process. The converter trimmed itself to code -1
(residual offset -0.637 mV) and read 973, 51, 768, 256, 563 and 460, and the model with
that offset, the array's capacitances and the switch's R_on read the same six codes, so
model_error_lsb is 0. The model's part of that bench (the array and switch decks, and the
model's compile and run in Icarus) took 3 s of its 15.8 minutes. In the CI run
model_agreement read 0 or 1 LSB on every sample at every corner.

The planted fault array_small_groups_swapped, applied to a copy of the project, made the
model bench fit 19.85 fF on the P array's nodes 12 and 13 and 39.69 fF on nodes 14 and 15
at tt, and read sndr of 48.51, 48.55 and 48.54 dB at tt, ss_cold and ff_hot with nominal
devices (`signoff sim` on the copy), each under the 56 dB row.

### Reference, top plate and trim unit

- vref reaches the drivers through the board's path (`benches/reference_board.spice`: the
  buffer's 1.5 Ω, 100 nF of decoupling with its series resistance and inductance, and 2 nH
  of bond wire). vref_decap is 25 pF with 10 Ω in series, which damps the tank that the
  bond wire and the capacitor form (Design failures, "CI over its time again once the
  converter grew").
- The top plate's straps and spine come from the drawn array (Layout), 10.6 fF a side. The
  route on to the switch and the comparator is still an estimate (4.65 fF), the switch
  adds 10.2 fF and the comparator's input 6.0 fF (Design failures, "Top-plate parasitic
  over 2 Cu at ff_hot"). With nominal devices the converter bench's AC deck read Cp of
  1.539, 1.327 and 1.893 Cu on the P side at tt, ss_cold and ff_hot (`signoff sim`).
- The trim unit is a native nfet_03v3_nvt, whose channel holds at every corner, so the
  trim range spreads less between ss_cold and ff_hot and the largest step meets its
  1.9 mV target (Design failures, "Largest trim step over its design target at ff_hot").

### Sweep

`make sweep` converts inputs 2.5 LSB inside a threshold of one of the first five decisions,
on the side that a late DAC step would cross, at ss_cold and ff_hot with nominal devices.
It ran on the circuits of the CI run above (head 69778ca, which differs from 7f9d75d in
documents, comments and the pending list only). The converter trimmed itself to code 0 at ss_cold (residual
offset +0.637 mV) and to code -1 at ff_hot (-0.738 mV), and every input read within one
code:

| Input (LSB) | Ideal | ss_cold | ff_hot |
|---|---|---|---|
| -2.5 | 509 | 509 (0) | 509 (0) |
| +2.5 | 514 | 514 (0) | 514 (0) |
| +253.5 | 765 | 765 (0) | 766 (+1) |
| -253.5 | 258 | 257 (-1) | 258 (0) |
| +381.5 | 893 | 893 (0) | 894 (+1) |
| -381.5 | 130 | 129 (-1) | 129 (-1) |
| +445.5 | 957 | 957 (0) | 958 (+1) |
| -445.5 | 66 | 65 (-1) | 65 (-1) |
| +477.5 | 989 | 989 (0) | 990 (+1) |
| -477.5 | 34 | 33 (-1) | 33 (-1) |
| +125.5 | 637 | 637 (0) | 638 (+1) |
| +61.5 | 573 | 573 (0) | 573 (0) |
| +29.5 | 541 | 541 (0) | 541 (0) |
| +189.5 | 701 | 701 (0) | 702 (+1) |
| +240.5 | 752 | 752 (0) | 753 (+1) |
| -240.5 | 271 | 270 (-1) | 271 (0) |

+240.5 LSB, which read 768 at ss_cold with the first pull-up, reads 752. Before the array
was drawn, Cp of 3.0 Cu left -381.5, -445.5 and -477.5 LSB two codes low at ff_hot.

## Use

Two commands set up a fresh machine and run everything. The first builds the netlists, the
layout and its extraction, and the logic, trims the converter at tt in trim mode and
converts six DC inputs at code centres, then prints the codes. Its bench took 16 minutes in
CI's sign-off run, where eight simulations shared the cores.

    make convert

The second runs the tests of the trim procedure and measurements, the logic's Icarus and
d_cosim tests and the switch stress target beside the sign-off of both configurations:

    make test

The project needs `signoff`, the sign-off command installed on the machine, besides
ngspice with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Magic, netgen,
KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow when unset) with OpenROAD
and a Yosys that has read_slang, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`.
`make plots` needs gnuplot (Debian's gnuplot-nox), which CI does not call. The sign-off
run's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in `signoff/pending`, which lists every row not met and
every part not built yet.

## Verification

`.ci/run` installs the Debian packages that it calls, builds everything from source in a
fresh `build/`, runs `make test`, prints `signoff/pending` and each bench's minutes, and
passes with an empty HOME. `make test` runs three groups and both sign-off runs side by side:

- `tests/run.tcl`: tcltest cases of the measurements (trip points, chunked ramps, trim
  figures, code errors, top-plate parasitics, power, settling error, the Liberty lookup of
  the logic's bridges, the flow's timing, routing and power reports), the noise bench on a
  resistor of known noise, the test runner itself, the stress judge, the trim procedure on
  a model comparator, the trim procedure on the extracted comparator with planted offsets
  of +9 and -14 mV, 0.9 of a measured step, an offset beyond the range and a stuck output,
  the decision bench on stand-in fixtures with known answers, the model's fits and SNDR
  measurement on known records, its array and switch decks on stand-ins of known
  capacitance and resistance, and the model itself in Icarus (the trim procedure on planted
  offsets and steps, codes at known inputs and capacitances, late and lost decisions, a
  garbled parameter). The five trim cases run
  as processes of their own. A failing case that `signoff/pending` lists is a listed miss;
  one case is (a unanimous pair on a model with memory). A listed miss that passes fails
  the run.
- `make logic-test`: the logic bench and its reset test in Icarus (Logic bench), then a
  d_cosim smoke run of three conversions through the logic built by vlnggen.
- `make stress-check`: the bootstrapped switch at ff_hot and ss_cold with alternating
  full-scale samples, judged against its voltage rule. Both corners break the rule and
  are listed; a run that cannot be judged fails even where its miss is listed.

`signoff run` judges `signoff/comparator.toml` (DRC, LVS, extraction and the decision
bench on the extracted cells, and the planted layout fault, one finger of M1 drawn with its
drain on din) and `signoff/demitra.toml` (every row at every corner and sample, and the
planted faults: the top trim bit with 14 units a side, which must fail trim_monotonic, the
DAC drivers' first pull-up, which must fail dac_settling, the ninth decision's single
unit switched on the wrong side, which must fail logic_bench, and the P array's two
smallest groups swapped in the core's port list, which must fail sndr through the model's
fits).

### Logic bench

The logic bench (`benches/logic.tcl`) compiles two testbenches of the unchanged
`rtl/sar_logic.sv` in Icarus, in its own run folder, and fails when either does not compile
or exits non-zero.

- The reset test (`benches/logic/reset_tb.sv`) asserts reset in each of the logic's 32
  states (every cycle of a conversion and of a trim frame, the recharge cycle included),
  in both clock phases and with a mode change pending. trim_mode and comp are unknown
  while reset is held, and comp stays unknown until the comparator next fires. Every
  output bit that is x or z from the assertion on counts towards reset_unknowns, and a
  known output that differs from its reset value counts as a failure.
- The logic bench (`benches/logic/model_tb.sv`) runs the logic against demitra_analog, the
  real-number model, with no noise or offset and a top-plate parasitic of one unit, so that
  its transfer is the ideal one from which the bench computes its codes. Every output is
  checked in every cycle, including the DAC's inputs after each decision.

| Sequence | What must hold |
|---|---|
| conversions at every code centre, at ±460.5, ±255.5, ±51.5 and ±0.5 LSB, and ±600 LSB | the ideal code in cycle 15, valid for that cycle only, each decision's half-groups and the single unit |
| trim mode entered in cycle 7 of a conversion, three frames of random ±40.5 LSB inputs | sample low in frame cycle 0, decisions from cycle 2 on, each on data[0] one cycle later |
| trim code changed in the high phase, and in the low phase after the decision | data[0] shows the old code's decision in flight, then the new code's |
| trim mode left in the low phase of a deciding cycle | that decision is dropped, and the conversion that follows reads its code |
| asynchronous reset in a conversion and in trim mode, trim mode high out of reset | reset values, then normal operation |

`signoff sim signoff/demitra.toml logic --corner tt` on 4b88c25 read failures 0 and
reset_unknowns 0, so both rows were met. The logic bench made 100,668 checks over 1,038
conversions and 122 trim decisions, and the reset test 14,612 checks in 131 resets. Both
run on the model in Icarus and took about 1.3 s together. On a copy with the planted fault,
the same command read failures 10,268 (logic_bench missed) with logic_reset still met. In
the CI run both rows read 0 and the planted logic fault was caught.

### CI run

The CI run behind the figures above (`.ci/run` on a clean clone of c0280c4, empty HOME,
on an otherwise idle 8-core machine) ended SIGNOFF PASS for both configurations. All five
planted faults were caught (the layout fault, trim_bit4_14_units, dac_pullup_vdd_well,
logic_single_unit_side and array_small_groups_swapped), the tests passed (248 cases, one
listed miss), and the stress target's two misses were listed ones. It took 45 min 57 s of
wall time, within the 50 minutes that CI must keep to but over its 30-minute aim. The
procedure tests and the stress target ran at the lowest priority, so the trim bench's 48
runs had the cores first and ended after 13.4 minutes. The converter's ten runs then took
26 minutes, the last two after the first of the eight before them had ended, with the
model, logic and flow runs beside those two, and the faults 6.7 minutes more. Its
benches, in single-thread minutes and from first start to last end with up to eight
simulations at once:

```
build/signoff/comparator/spec
decision         3 runs     9.6 single-thread min    3.2 min from first start to last end, longest run   3.2 min
build/signoff/demitra/spec
converter       10 runs   130.4 single-thread min   26.0 min from first start to last end, longest run  15.5 min
dac_settling     3 runs     3.3 single-thread min    1.2 min from first start to last end, longest run   1.1 min
decision         3 runs     7.1 single-thread min    2.6 min from first start to last end, longest run   2.4 min
flow             1 runs     1.8 single-thread min    1.8 min from first start to last end, longest run   1.8 min
logic            1 runs     0.0 single-thread min    0.0 min from first start to last end, longest run   0.0 min
model            9 runs    12.1 single-thread min    3.9 min from first start to last end, longest run   1.4 min
noise            3 runs     0.2 single-thread min    0.2 min from first start to last end, longest run   0.1 min
trim            48 runs    99.1 single-thread min   13.4 min from first start to last end, longest run   3.4 min
trimrange        3 runs     9.9 single-thread min    3.7 min from first start to last end, longest run   3.5 min
```

The rows took 264 single-thread minutes together, against a budget of about 300. The
run before the ramps were shortened (7f9d75d) took 61 min 31 s and 373 single-thread
minutes (Design failures, "CI over its time again once the converter grew"). The CI run
of 7b73fb6 before this one printed the same figure in every row but the flow's, whose
bench failed under make test (Design failures, "Flow out of order under make test").

### Targets outside CI

Each is run on its own with make, outside CI, and its result is recorded here or in `doc/`.

| Target | What it runs | Last result |
|---|---|---|
| `make stress` | the switch's voltage rule at ff_hot and ss_cold | rule broken at both, listed; MN10's gate to bulk reaches 2.55 and 2.58 V with no channel, every other excess is at most 0.12 V (Design failures, "Bootstrapped switch with ordered phases") |
| `make sampling` | full-scale steps through the switch at ss_cold | within half an LSB after 46 ns rising and 42 ns falling of 156 ns; the sampling edge steps the top plate by -0.92 and -1.12 mV (with the drawn array; the slot estimate gave the same within 0.05 ns and 0.01 mV) |
| `make sweep` | inputs 2.5 LSB inside the first five thresholds, ss_cold and ff_hot | the table above, every input within one code at both corners |
| `make crossings` | each block's shortest bench at five crossings | the table below |
| `make offset-budget` | the comparator's offset by stage | `doc/offset_budget.rst` |
| `make conversion-offset` | the residual offset in trim mode and by the first decision of whole conversions, tt and ss_cold | the same within one 0.05 mV fine step: -0.637 mV in both modes at tt (trim code -1), +0.637 mV at ss_cold (code 0), nominal devices, head 7d3a8a8 |
| `make flow` | the stock OpenROAD flow on the logic and the flow bench's figures, into build/flow | Logic flow, every row met |
| `make step-compare` | trip points at two largest time steps | Design failures, "CI over its time" |
| `make plots` | the datasheet's curves from the last sign-off run's folders, with gnuplot | `doc/plots/*.png` |
| `make tone` | 32 conversions of a -1 dBFS tone near Nyquist through the trimmed converter, tt and ss_cold, against the model and against the tone at one fitted instant | first switch at tt (a729d22): 3.86 LSB from one instant, 47.37 dB; redrawn switch (d0bc8d4): 0.47 and 0.63 LSB, 61.51 and 61.41 dB at tt and ss_cold (`doc/model.rst`) |

`make crossings` ran on the circuits of the CI run above (head 69778ca), with the drawn
comparator and trim array extracted, nominal devices and the other blocks as schematics.
Every block worked at every crossing, and every row that these benches print was met:

| Crossing | decision_time | trim range up / down | largest step | DAC settling | converter code error (trim code, residual offset) | Cp |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 3.388 ns | 30.85 / 31.30 mV | 1.25 mV | 0.004 LSB | 1 LSB (0, +0.637 mV) | 1.57 Cu |
| ff, 85 C, 1.62 V | 2.087 ns | 37.95 / 38.90 mV | 1.50 mV | 0.002 LSB | 1 LSB (-1, -0.262 mV) | 1.58 Cu |
| ff, -40 C, 1.98 V | 1.948 ns | 36.05 / 36.60 mV | 1.45 mV | 0.008 LSB | 1 LSB (0, +0.613 mV) | 1.50 Cu |
| ss devices, low R and C, 27 C, 1.8 V | 2.797 ns | 36.45 / 37.00 mV | 1.45 mV | 0.002 LSB | 1 LSB (0, +0.738 mV) | 1.88 Cu |
| ff devices, high R and C, 27 C, 1.8 V | 1.974 ns | 38.65 / 39.40 mV | 1.50 mV | 0.002 LSB | 1 LSB (-1, -0.613 mV) | 1.27 Cu |

Mismatch samples were not run at the crossings.
