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
| bootstrap_switch | cells/bootstrap_switch.sch, drawn by layout/bootstrap_switch.tcl | xschem leaf |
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

The comparator, its trim array and the bootstrapped switch are drawn by short Magic scripts
(`layout/comparator.tcl`, `layout/bootstrap_switch.tcl`) that `make layout` runs into
`build/gds`, and every converter bench simulates them as extracted. `make picture` draws
the picture below from the GDS through KLayout. `doc/layout.md` describes the drawing.

![The drawn comparator (left), trim array (middle) and bootstrapped switch (right)](doc/core_layout.png)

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
