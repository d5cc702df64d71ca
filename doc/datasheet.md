# Demitra datasheet

Demitra is a 10-bit, 2 MS/s differential SAR ADC hard macro on SKY130 for the baseband of a
low-power radio receiver. Each input is sampled on the top plate of its own binary-weighted
MIM array through a bootstrapped switch, and a three-stage dynamic latch takes one decision
a clock cycle. The latch's offset is trimmed on the tester, through a six-bit signed code
on pins, by MOS capacitors switched onto one of its Di nodes. Every figure below is taken
with that trim array in place, and every offset by slow transient ramps.

| Parameter | Value |
|---|---|
| Resolution | 10 bits, offset-binary output |
| Conversion rate | 2 MS/s, 16 cycles of a 32 MHz clock |
| Input | ±1.2 V differential around 0.9 V common mode (1 LSB = 2.34 mV) |
| Reference | 1.2 V, external |
| Supply and temperature | 1.62 to 1.98 V, -40 to 85 °C |
| Comparator offset after trim | within ±2 mV at the supply and temperature where the code was found, at every corner and sample |
| SNDR, -1 dBFS near Nyquist | 59.51 dB or more at every corner and sample (model, with each switch's sampling instant under the converter's load) |
| Power | 183 µW at 1.8 V, 27 °C (37 µW analog and reference, 146 µW logic) |

## Sources of the figures

Unless a figure says otherwise it comes from the CI run of `.ci/run` on a clean clone of
09a404f (`signoff run` of `signoff/demitra.toml`, `signoff/comparator.toml` and
`signoff/bootstrap_switch.toml`). The comparator, the trim array and the bootstrapped
switch are simulated from Magic's extraction of the drawn cells in every bench, and every
other block from its schematic with junction areas and estimated
wire loads. "Extracted" marks a figure that depends mainly on the drawn cells,
"transistors" a figure of the whole converter on transistors, "model" a figure of the
real-number model, and "flow" a figure of the logic as OpenROAD routed and timed it. Corners are tt (1.8 V, 27 °C), ss_cold (ss devices, high resistors and
capacitors, 1.62 V, -40 °C) and ff_hot (ff devices, low resistors and capacitors, 1.98 V,
85 °C). Rows with mismatch samples are judged on every fixed-seed sample.

## Block diagram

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode |
| vref | in | 1.2 V reference |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 32 MHz |
| rst_n | in | asynchronous reset, active low |
| trim_mode | in | high for trim mode, one decision a cycle on data[0] |
| trim_sign | in | sign of the trim code, high for a positive code |
| trim_mag[4:0] | in | magnitude of the trim code, 0 to 31 |
| data[9:0] | out | result, offset binary, code 512 starts at zero input |
| valid | out | high for one cycle with each new result or trim decision |

## Timing

### Conversion

One conversion takes 16 cycles of clk. The logic changes state on rising edges, and the
comparator evaluates while clk is low.

| Cycles | Sampling switch | Comparator | DAC |
|---|---|---|---|
| 0 to 4 | tracks the input (156 ns) | reset | starting state |
| 5 to 14 | open | one decision a cycle, MSB first | settles while clk is high |
| 15 | open | reset | back to its starting state, data and valid updated |

The first decision is taken on the sampled input, and nine DAC steps follow. The DAC is
switched in the merged-capacitor way without a common-mode reference, so the comparator's
inputs stay at 0.9 V through the conversion.

### Trim mode

With trim_mode high the switch tracks, the DAC stays at its starting state and the
comparator decides every cycle. The tester shorts vinp and vinn to the common mode. A
decision taken in cycle n is shown on data[0] with valid high in cycle n+1, so a tester
that changes the trim code must discard the decision in flight. Every 16 cycles the logic
opens the switch for one cycle and idles the comparator for two, so that the bootstrapped
switch recharges during a long trim search.

### Leaving trim mode

One cycle a frame is too short to recharge the switch's boost capacitor fully, so when
trim_mode falls the logic runs a recharge frame before the first conversion. The decision
in flight at the edge that sees trim_mode low is dropped, and that edge starts the frame.

| Cycles from that edge | Sampling switch | Comparator | DAC |
|---|---|---|---|
| 0 to 10 | open while the boost capacitor recharges (344 ns) | reset | starting state, valid low |
| 11 to 15 | tracks the input | reset | starting state |
| 16 to 25 | open | one decision a cycle, MSB first | settles while clk is high |
| 26 | open | reset | back to its starting state, data and valid updated |

Cycles 11 to 26 are the first conversion, so its code is valid 26 cycles after the edge.
The frame lasts as long as a conversion's hold, and the first track after trim mode starts
from the same boost as every later one (1.610 V against 1.614 V at ss_cold and a 1.44 V
input, `make trim-recharge` on e9b7fbc, extracted switch). On a tone near Nyquist the
first conversion after trim mode reads the model's code, 0.35 LSB (tt) and 0.14 LSB
(ss_cold) from the tone at one instant (`make tone` on e9b7fbc, transistors, nominal
devices). Without the frame it read 1.31 LSB off at ss_cold (`make tone` on 55ec4bd).

The production trim procedure (`trim/trim.tcl`) takes the sign by a majority of 25
decisions at code 0, searches the magnitude from its top bit down by majorities of 25,
then votes at the code found and at its neighbour beyond the trip point and keeps the one
whose share of high decisions is nearer one half.

## Electrical characteristics

Printed by `tclsh doc/plots/rows.tcl build/signoff/demitra/spec/values.csv
signoff/demitra.toml` from the CI run of 09a404f. Minimum and maximum are over the three
corners and every sample; typical is tt with nominal devices, or the median tt sample
where the row has samples only.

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

offset_untrimmed gives the sigma over 16 samples at each corner. The noise figure is an
estimate from .noise at the start of evaluation. The decision time is taken from the clk
fall to comp, for a 1 mV input beyond the trip point at trim codes +31 and -31. The drawn
comparator alone (`signoff run signoff/comparator.toml`, extracted kit cells as well) read
2.378, 3.450 and 1.876 ns at tt, ss_cold and ff_hot.

## Offset and trim

![Comparator offset at code 0 and at the code found, 16 samples at each corner](plots/offset_trim.png)

The trim bench runs the production procedure on the extracted comparator with its full trim
load, then measures the trip point by slow ramps (a coarse ramp at 1 mV a decision, then
fine ramps at 0.05 mV a decision up and down, noise off) at the code found and at code 0.
Over 16 samples at each corner the untrimmed offset has a sigma of 5.08 mV at tt, 4.97 mV
at ss_cold and 5.39 mV at ff_hot, and the trimmed offset lies between -0.738 and +0.887 mV.

![Trip point against the signed trim code at each corner, nominal devices](plots/trim_transfer.png)

The trip point rises with the signed code. Each step lies between 0.80 and 1.60 mV, so the
range is at least 30.95 mV each way (ss_cold) and the residual after the neighbour vote
is at most about half a step plus the voting error. The trim unit is a native
nfet_03v3_nvt of 0.42 µm by 0.5 µm.

The trim procedure sees the comparator with its inputs held on the source, while a
conversion decides on floating top plates after the switch's charge injection.
`make conversion-offset` measured both on the whole converter after it trimmed itself
(nominal devices, 008e062, whose circuits are those of the CI run of 09a404f): the residual
offset by slow ramps in trim mode and by the first decision of whole conversions agreed
within one 0.05 mV fine step, -0.637 mV in both at tt and -0.562 and -0.538 mV at ss_cold,
both at trim code -1.

The comparator's offset splits over its stages as below (`make offset-budget`, schematic
of the drawn comparator, nominal devices, `doc/offset_budget.rst`). Each stage's own sigma
is the plan's figure, divided by the gain ahead of it that a planted threshold shift gave.

| Stage | Gain ahead (tt / ss_cold / ff_hot) | Referred sigma |
|---|---|---|
| Input pair | 1.00 | 4.89 mV |
| Inverter pair | 10.2 / 11.5 / 10.9 | 1.18 / 1.04 / 1.10 mV |
| Output latch | 205 / 296 / 182 | 0.10 / 0.07 / 0.11 mV |

## Decision time

![Clock fall to comp against the input beyond the trip point, first sample at each corner](plots/decision_time.png)

The model bench times the extracted comparator at its trim code 0, from the clk fall to
comp after the SR latch, at 1, 2, 4, 8 and 16 mV beyond its trip point on both edges. The
decision time grows as the input shrinks, by about 0.04 ns for each halving at tt. The
decision_time row, at trim codes +31 and -31 with 1 mV, reads 0.2 to 0.3 ns more, because
the full trim load slows the Di nodes.

## Dynamic performance

![Model output spectrum, 2,048 conversions of a -1 dBFS tone at 0.4995 of the sample rate, tt](plots/spectrum.png)

The SNDR comes from the real-number model (`model/demitra.sv`, `doc/model.rst`), whose
every parameter the model bench fits from transistor decks at the same corner and sample:
offset and each trim bit's step by slow ramps on the extracted comparator, decision time at
five inputs, noise from .noise, each bottom-plate node's capacitance and Cp from an AC deck
on the converter's core, and the switch's on-resistance at five input levels. The bench
then runs the production trim procedure on the model and converts 2,048 samples of a
coherent tone at bin 1023 at -1 dBFS, with noise on.

| Corner | SNDR, 3 samples | Limit |
|---|---|---|
| tt | 59.83 to 59.98 dB | 56 dB, stretch 59 dB |
| ss_cold | 60.28 to 60.37 dB | 56 dB, stretch 59 dB |
| ff_hot | 59.51 to 59.58 dB | 56 dB, stretch 59 dB |

The table comes from the CI run of 09a404f, whose model samples each side at its own
instant t_s(vin), fitted from ramps through both drawn switches with the converter's
arrays and DAC drivers as their load (`doc/model.rst`, "Sampling instant"). It holds
quantization, the noise estimate, the fitted capacitances, R_on and the sampling instant,
and no sampling step or kickback yet. The spectrum is the record of the first sample at tt
of the same run (59.98 dB), drawn by `make plots` from its run folders, which also drew the
other three curves byte for byte as committed before. For the first switch and an earlier schematic of the
redrawn one, `signoff sim signoff/demitra.toml model` with the sampling instant read, on
three samples at each corner:

| Corner | First switch | Redrawn switch |
|---|---|---|
| tt | 45.96 to 47.86 dB | 59.80 to 59.97 dB |
| ss_cold | 33.57 to 34.13 dB | 60.21 to 60.28 dB |
| ff_hot | 49.32 to 49.72 dB | 59.43 to 59.64 dB |

The first switch's runs are at a729d22 (tt), 59278bb (ss_cold) and 18011af (ff_hot). The
redrawn switch's ran in a copy of 766067f with `cells/bootstrap_switch.sch` of 0ed8d56.
Both are schematics. The first switch's turn-off moves its sampling instant with the
input, which the transistors show too (`make tone`).

With its noise off, the model's codes agree with the transistors' on the six DC inputs
(model_agreement, fitted in the converter bench from its own netlist) within one code at
every corner and sample: the largest difference was 0 or 1 LSB in each of the nine sample
runs. The model reads one code high on some negative inputs at ss_cold and
ff_hot, where the transistors read low (`doc/model.rst`).

## Logic

| Row | Figure | Limit | Result | Source |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 | 0 | Icarus, RTL against the model |
| logic_reset | logic.reset_unknowns | 0 | 0 | Icarus, RTL |
| flow_setup | flow.setup_slack_ns, slow and fast, 5% derate | ≥ 0 ns | 2.8296 ns | routed logic |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | 0.1821 ns | routed logic |
| flow_route | flow.route_violations | 0 | 0 | routed logic |
| power_logic | flow.power_uw, typical corner, 32 MHz | ≤ 200 µW | 142.16 | routed logic |

The logic bench checks every output of the unchanged RTL in every cycle against the model
with ideal parameters, over every code centre, trim mode with its recharge cycle, the
recharge frame after trim mode, trim code changes with a decision in flight and resets in
every state. The flow is the kit's stock
OpenROAD flow on sky130_fd_sc_hd at 32 MHz, with comp arriving 4 ns after the falling clock
edge and the DAC lines due 6 ns after the rising edge, a budget set from the DAC settling
bench at ss_cold.

## Power

At 1.8 V and 27 °C, 2 MS/s:

| Part | Power | Source |
|---|---|---|
| Analog supply (comparator, trim array, switches, drivers) | 13.64 µW | transistors, nominal devices, six conversions, CI run of 09a404f |
| Reference charge | 23.58 µW | the same run |
| Logic | 146.26 µW | OpenROAD's report at the typical corner, routed logic, comp switching once every two cycles |
| Total | 183.48 µW | limit 200 µW |

## Corners and crossings

`make crossings` ran each block's shortest bench at five crossings of process, supply and
temperature (the circuits of the CI run of 590ecb1, with the switch before its turn-on was
driven, nominal devices, the drawn cells extracted, the DAC lines at their 6 ns budget).
Every block worked and every row that these benches print was met.

| Crossing | decision_time | trim range up / down | largest step | DAC settling | sampling error | converter code error | Cp |
|---|---|---|---|---|---|---|---|
| ss, -40 °C, 1.62 V | 3.388 ns | 30.85 / 31.30 mV | 1.25 mV | 0.006 LSB | 0.400 LSB | 0 LSB | 1.54 Cu |
| ff, 85 °C, 1.62 V | 2.087 ns | 37.95 / 38.90 mV | 1.50 mV | 0.005 LSB | 0.367 LSB | 0 LSB | 1.49 Cu |
| ff, -40 °C, 1.98 V | 1.948 ns | 36.05 / 36.60 mV | 1.45 mV | 0.006 LSB | 0.334 LSB | 1 LSB | 1.49 Cu |
| ss devices, low R and C, 27 °C, 1.8 V | 2.797 ns | 36.45 / 37.00 mV | 1.45 mV | 0.006 LSB | 0.427 LSB | 1 LSB | 1.84 Cu |
| ff devices, high R and C, 27 °C, 1.8 V | 1.974 ns | 38.65 / 39.40 mV | 1.50 mV | 0.008 LSB | 0.345 LSB | 0 LSB | 1.26 Cu |

Two skewed crossings check the switch's turn-on on the current drawing (a97f05d, which
3ee2909 and db3e702 keep): sf and fs devices at -40 °C and 1.62 V with low resistors and
capacitors, extracted, also with Ck cut to 0.7 of its area (`make crossings`,
`doc/verification.md`). The switch turned on and sampled within its row in every case.
The gate's height above the input 5 ns after sample rose is the figure that stays open
at the top of the range (Known limits).

| Crossing | Ck | gate - input at 0.36 / 0.9 / 1.44 V | sampling error |
|---|---|---|---|
| sf, -40 °C, 1.62 V, low R and C | 8 µm | 1.286 / 0.903 / 0.447 V | 0.351 LSB |
| sf, -40 °C, 1.62 V, low R and C | 0.7 of the area | 1.287 / 0.906 / 0.451 V | 0.461 LSB |
| fs, -40 °C, 1.62 V, low R and C | 8 µm | 1.431 / 1.136 / 0.707 V | 0.418 LSB |
| fs, -40 °C, 1.62 V, low R and C | 0.7 of the area | 1.430 / 1.135 / 0.705 V | 0.423 LSB |

## Layout

![The drawn comparator (left), trim array (middle) and bootstrapped switch (right)](core_layout.png)

The comparator and its trim array are drawn by `layout/comparator.tcl` in Magic and pass
DRC, LVS and extraction in `signoff run signoff/comparator.toml`. The input pair is one
row of fingers with dummies at both ends and the tail in the middle, inside a p-tap ring,
and the rest of the comparator is mirrored about the axis through the tail. Each bit's trim
units are split evenly about the same axis. Each Di node carries about 21 fF of extracted
wiring.

The bootstrapped switch is drawn by `layout/bootstrap_switch.tcl` (2606 µm² and 242.5 fF
of extracted wiring in the CI run of db3e702). Its sampling device is four fingers with
the top plate on the two inner strips, inside an isolated p-well over a deep n-well at
vdd, its thick-oxide pfets share an n-well on the boost capacitor's top plate, and the
thick nfets of the turn-on path stand on the substrate beside it. In that run it passed
DRC, LVS and extraction in `signoff run signoff/bootstrap_switch.toml`, whose sampling row
read 0.359, 0.370 and 0.359 LSB at tt, ss_cold and ff_hot (limit 0.5 LSB, nominal devices,
Magic's extraction with the well's junctions as capacitance). LVS compares the layout with
a netlist that leaves out the well's two junction diodes, and `make layout` checks that
the deep n-well is on vdd and that both wells have their drawn areas, then writes the
netlist that every converter bench simulates, with the diodes sized from the drawing in
place of Magic's junction capacitance.

## Known limits

- The bootstrapped switch breaks its voltage rule at ff_hot and ss_cold in `make stress`
  (schematic, 3ee2909), each device judged by its own kind. At ss_cold the thin MN11 and MNd
  reach 1.71 V at an edge and stay over vdd for 2.4 ns as x trails the bottom plate at
  track start, a few thin devices stay up to 14 mV over vdd for 1.4 to 5.4 ns at track
  start, the phase logic's outputs settle back to vdd from a fraction of a millivolt above
  it, and junctions
  are forward-biased by up to 118 mV for less than 0.1 ns at the edges (93 mV for 6.5 ns
  at MPx). The thick devices are well within their rating, and the sampling device's gate
  to bulk is met in its isolated well. The listed figures are ceilings that CI holds.
- At the top of the input range the boosted gate reaches the input plus 1 V only after
  about 10 ns of track at the slow and skewed cold corners (0.45 V above a 1.44 V input
  5 ns after sample rises at sf, -40 °C, 1.62 V, extracted), because it rides on the
  boost capacitor's bottom plate while that plate charges to the input. The 156 ns track
  settles within the sampling row at every corner and crossing.
- A trim code found at one supply and temperature is not held to ±2 mV at another. An ss
  sample of the extracted comparator and trim array, trimmed at 1.8 V and 27 °C, read beyond
  -2 mV at 1.62 V and -40 °C with its code held, because the trim step per code is smaller
  when cold.
- The decision time at ss_cold meets the 4 ns row but not the 3 ns that the cycle budget
  aims at (3.375 ns), which leaves 0.4 ns less margin before the next rising edge.
