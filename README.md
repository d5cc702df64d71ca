# Demitra

Demitra is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for the baseband of a
low-power radio receiver. Full scale is ±1.2 V differential around a 0.9 V common mode, so
one LSB is 2.34 mV, and it runs from 1.62 to 1.98 V over -40 to 85 °C with a 1.2 V reference
and a 32 MHz clock. Each input is sampled on the top plate of its own binary-weighted MIM
array through a bootstrapped switch, and ten decisions of a three-stage dynamic latch resolve
ten bits in 16 clock cycles. The latch's offset is trimmed on the tester by MOS capacitors
switched onto one of its Di nodes, to within 2 mV at the supply and temperature where the trim
procedure runs, and every figure below is taken with that trim array in place and measured by
slow transient ramps.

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

| Block | Source | Form | Benches (rows) |
|---|---|---|---|
| comparator | cells/comparator.sch, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench | decision (decision_time), noise (noise), trim (offset_trimmed, offset_untrimmed, comparator_memory) |
| trim_array | cells/trim_array.sch, typed by cells/trim_array.tcl, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench | trimrange (trim_range_up, trim_range_down, trim_step_max, trim_monotonic, trim_step_target) |
| bootstrap_switch | cells/bootstrap_switch.sch, drawn by layout/bootstrap_switch.tcl | xschem leaf, extracted in every bench | sampling (sampling_error), startup (switch_startup), `make stress` |
| dac_driver | cells/dac_driver.sch | xschem leaf, sized by a parameter | dac_settling (dac_settling) |
| cdac_unit | cells/cdac_unit.sch | xschem leaf, one 3 µm × 3 µm cap_mim_m3_1 | converter (top_plate_parasitic_p, _n) |
| vref_decap | cells/vref_decap.sch | xschem leaf | dac_settling, converter |
| cdac | spice/cdac.spice, typed by spice/cdac.tcl | 511 unit instances a side, the top plate's straps and spine from the drawn array, and an estimated route to the switch and comparator | array (core_array_dnl), converter, model |
| adc_core | spice/adc_core.spice | hand-written SPICE, kit nand2 SR latch and nor2 | converter (convert_typical, convert, converter_offset, power_analog) |
| sar_logic | rtl/sar_logic.sv | SystemVerilog, run through d_cosim (rtl/sar_cosim.sv) | logic (logic_bench, logic_reset), converter |
| logic flow | flow/config.mk, flow/constraint.sdc, flow/run.tcl, flow/report.tcl | the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on sar_logic | flow (flow_setup, flow_hold, flow_route, power_logic) |
| logic bridges | spice/sar_digital.spice, timed by spice/logic_timing.lib | XSPICE bridges with each corner's Liberty figures, typed by spice/logic_timing.tcl | converter, dac_settling |
| trim procedure | trim/trim.tcl | Tcl, with a comparator tester and a converter tester | trim, converter, `make test` |
| model | model/demitra.sv, fitted by model/fit.tcl and model/blocks.tcl | real-number SystemVerilog in Icarus around the unchanged sar_logic (`doc/model.rst`) | model (sndr, sndr_stretch), converter (model_agreement) |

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
bootstrapped switch recharges during a long trim search. When trim_mode falls the logic
holds the switch open for a conversion's 11 hold cycles before the first track, because
one cycle a frame leaves the boost capacitor short of its charge. The first code after
trim mode is valid 26 cycles after the edge that sees the change.

## Sampling

Each input is sampled when sample falls. The switch's turn-off is referred to the input:
a kick through a small MIM lifts its control node x, the thick-oxide pfet that joins the
boost capacitor to the gate lets go, and an nfet pulls the gate to the capacitor's bottom
plate, which sits at the input. The sampling device and the nfets on the boosted gate
stand in an isolated p-well that follows the input, so the instant moves by at most
34 ps over the input range at every corner (Results). The turn-on is driven rather than
kicked: at track start a thick nfet on sample takes x to the bottom plate, which is still
held at vss, and in hold a weak thick nfet ties the gate to the bottom plate, so the
switch reaches the same hold state from any state at power-up. The model samples each
side at its own instant t_s(vin), fitted with the converter's arrays and DAC drivers as
the switch's load.

## Layout

The comparator, its trim array and the bootstrapped switch are drawn by short Magic scripts
(`layout/comparator.tcl`, `layout/bootstrap_switch.tcl`) that `make layout` runs into
`build/gds`, and every converter bench simulates them as extracted. `make picture` draws
the picture below from the GDS through KLayout. `doc/layout.md` describes the drawing.

![The drawn comparator (left), trim array (middle) and bootstrapped switch (right)](doc/core_layout.png)

## Use

Two commands set up a fresh machine and run everything. Each first runs `make setup`
(`tools/setup.sh`), which installs the Debian packages that the build calls (tcl, tcllib,
patch, git, g++) where they are missing and stops if a tool below is not on the machine.
The first builds the netlists, the
layout and its extraction, and the logic, trims the converter at tt in trim mode and
converts six DC inputs at code centres, then prints the codes. The converter's run at tt
took 17 minutes in the CI run of 09a404f, where ten simulations shared eight cores.

    make convert

The second runs the tests of the trim procedure and measurements, the logic's Icarus and
d_cosim tests and the switch stress target beside the sign-off of every configuration:

    make test

The project needs `signoff`, the sign-off command installed on the machine, besides
ngspice with d_cosim and vlnggen, xschem, Icarus Verilog, Verilator, Magic, netgen,
KLayout, OpenROAD-flow-scripts under `FLOW_HOME` (/opt/orfs/flow when unset) with OpenROAD
and a Yosys that has read_slang, tclsh with tcllib, and the SKY130 PDK under `PDK_ROOT`.
`make plots` needs gnuplot (Debian's gnuplot-nox), which CI does not call. The sign-off
run's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in `signoff/pending`, which lists every row not met and
every part not built yet.

## Results

Figures from the CI run of `.ci/run` on a clean clone of 09a404f, with an empty HOME on an
otherwise idle 8-core machine. It ended SIGNOFF PASS for `signoff/demitra.toml`,
`signoff/comparator.toml` and `signoff/bootstrap_switch.toml`, every planted fault was
caught, and the tests read 389 passed with one listed miss. It took 52 min 32 s, over the
50 minutes that CI must keep to, which is listed in `signoff/pending`
(`doc/verification.md`, CI run).

The comparator, the trim array and the bootstrapped switch are simulated as Magic
extracted them, the other blocks from their schematics with junction areas and estimated
wire loads, and the top plate's straps from the drawn array. SNDR is the real-number
model's figure, with every parameter fitted in the same run from transistor decks at that
corner and sample. Min and Max run over corners and mismatch samples, and Typ is tt
(nominal devices or its first sample). `tclsh doc/plots/rows.tcl` prints the table from
the run's `values.csv`.

| Row | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|
| offset_trimmed | -0.738 | -0.038 | 0.887 | mV | ≥ -2.0, ≤ 2.0 | extracted |
| offset_untrimmed | 4.974 | 5.083 | 5.386 | mV | stretch, sigma | extracted |
| trim_range_up | 30.95 | 37.75 | 41.45 | mV | ≥ 25.0 | extracted |
| trim_range_down | 31.5 | 38.3 | 42.3 | mV | ≥ 25.0 | extracted |
| trim_step_max | 1.25 | 1.5 | 1.6 | mV | ≤ 3.0 | extracted |
| trim_monotonic | 0.8 | 1 | 1 | mV | ≥ 0.0 | extracted |
| decision_time | 1.84 | 2.328 | 3.375 | ns | ≤ 4.0 | extracted |
| noise | 0.2867 | 0.3561 | 0.4157 | mV rms | ≤ 0.6, stretch | .noise estimate, transistors |
| switch_startup | 0.0004267 | 0.00128 | 0.009387 | LSB | ≤ 0.5 | schematic or extracted |
| convert_typical | 0 | 0 | 0 | LSB | ≤ 4.0 | transistors |
| convert | 0 | 0 | 1 | LSB | ≤ 4.0 | transistors |
| model_agreement | 0 | 1 | 1 | LSB | ≤ 1.0 | model against transistors |
| power_analog | 37.22 | 37.22 | 37.22 | uW | ≤ 200.0 | transistors |
| sndr | 59.51 | 59.93 | 60.37 | dB | ≥ 56.0 | model |
| sndr_stretch | 59.51 | 59.93 | 60.37 | dB | ≥ 59.0, stretch | model |
| logic_bench | 0 | 0 | 0 | count | ≤ 0.0 | – |
| logic_reset | 0 | 0 | 0 | count | ≤ 0.0 | – |
| flow_setup | 2.753 | 2.753 | 2.753 | ns | ≥ 0.0 | flow |
| flow_hold | 0.1741 | 0.1741 | 0.1741 | ns | ≥ 0.0 | flow |
| flow_route | 0 | 0 | 0 | count | ≤ 0.0 | flow |
| power_logic | 146.3 | 146.3 | 146.3 | uW | ≤ 200.0 | flow |
| converter_offset | -0.688 | -0.438 | 0.487 | mV | ≥ -2.0, ≤ 2.0 | transistors |
| dac_settling | 0.004821 | 0.004821 | 0.005803 | LSB | ≤ 0.25 | transistors |
| top_plate_parasitic_p | 1.725 | – | 1.831 | Cu | ≤ 2.0 | extracted cells and schematic |
| top_plate_parasitic_n | 1.715 | – | 1.821 | Cu | ≤ 2.0 | extracted cells and schematic |
| core_array_dnl | 0.0381 | 0.0551 | 0.07276 | LSB | ≤ 0.5 | extracted cells and schematic |
| trim_step_target | 1.25 | 1.5 | 1.6 | mV | ≤ 1.9 | extracted |
| comparator_memory | -0.025 | -0.025 | 0.025 | mV | ≥ -0.25, ≤ 0.25 | extracted |

`power_total_uw` (the goal, power_analog + power_logic) read 183.48 µW against 200 µW. At
tt the converter trimmed itself to code -1 and read 972, 51, 767, 256, 563 and 460, every
code ideal. Its 37.22 µW split into 13.64 µW from vdd and 23.58 µW of reference charge.

The drawn switch alone (`signoff/bootstrap_switch.toml`, Magic's extraction with the well's
junctions as capacitance, nominal devices):

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sampling_error | sampling.tone_error_lsb | ≤ 0.5 LSB | 0.359 | 0.370 | 0.359 |
| | sampling instant from 0.3 to 1.5 V, ns from sample's fall | – | -3.434 to -3.451 | -3.996 to -4.024 | -2.868 to -2.880 |

The instant is read with the converter's arrays and DAC drivers as the load. The drawn
comparator and trim array alone (`signoff/comparator.toml`) read decision_time of 2.378,
3.450 and 1.876 ns and trim_monotonic of 1.0 mV at tt, extracted, and both of their planted
faults were caught. Still open, each with its figures and recorded attempts in
`signoff/pending`: the switch's voltage rule (`make stress`), the gate's turn-on within
5 ns at the top of the input range at the skewed cold crossings, and the decision time at
ss_cold against the cycle budget's 3 ns.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | the datasheet, with its curves in `doc/plots/` |
| `doc/model.rst` | the real-number model, its equations and fits |
| `doc/verification.md` | the tests, the CI run's bench minutes, targets outside CI and their last results |
| `doc/layout.md`, `doc/flow.md` | the drawn cells and the logic's OpenROAD flow |
| `doc/design_review.rst` | each review finding with the test or run that covers it |
| `doc/failures.rst` | design failures met so far, with cause and fix |
| `doc/offset_budget.rst` | the comparator's offset by stage |
