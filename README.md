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

## Blocks

| Block | Source | Form |
|---|---|---|
| comparator | cells/comparator.sch, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench |
| trim_array | cells/trim_array.sch, typed by cells/trim_array.tcl, drawn by layout/comparator.tcl | xschem leaf, extracted in every bench |
| bootstrap_switch | cells/bootstrap_switch.sch, typed by cells/bootstrap_switch.tcl | xschem leaf |
| dac_driver | cells/dac_driver.sch | xschem leaf, sized by a parameter |
| cdac_unit | cells/cdac_unit.sch | xschem leaf, one 3 µm × 3 µm cap_mim_m3_1 |
| vref_decap | cells/vref_decap.sch | xschem leaf |
| cdac | spice/cdac.spice, typed by spice/cdac.tcl | 511 unit instances a side and an estimate of the routed top plate |
| adc_core | spice/adc_core.spice | hand-written SPICE, kit nand2 SR latch and nor2 |
| sar_logic | rtl/sar_logic.sv | SystemVerilog, run through d_cosim (rtl/sar_cosim.sv) |
| logic bridges | spice/sar_digital.spice, timed by spice/logic_timing.lib | XSPICE bridges with each corner's Liberty figures, typed by spice/logic_timing.tcl |
| trim procedure | trim/trim.tcl | Tcl, with a comparator tester and a converter tester |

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
carries about 18 fF of extracted wiring (7.3 fF in the comparator, 10.7 fF in the trim
array), and the trim unit (0.42 µm by 0.24 µm) is sized for it.

## Results

Figures from CI's `signoff run signoff/demitra.toml` (the last step of `make test`) on the
schematic netlists with the estimated wire loads of each leaf cell. No block is drawn yet,
so no figure comes from an extracted layout, and none comes from the model, which is not
built yet. A row with mismatch samples gives the worst of its samples at each corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| offset_trimmed | trim.offset_after_mv, 16 samples | ±2 mV | -0.988 to 0.913 | -0.713 to 0.488 | -1.037 to 1.137 |
| offset_untrimmed | trim.offset_before_mv, 1 sigma of 16 samples | datasheet, no limit | 3.416 | 3.310 | 3.716 |
| trim_range_up | trimrange.range_up_mv | ≥ 25 mV | 47.05 | 27.65 | 60.45 |
| trim_range_down | trimrange.range_down_mv | ≥ 25 mV | 47.85 | 28.05 | 61.35 |
| trim_step_max | trimrange.step_max_mv | ≤ 3 mV | 1.85 | 1.15 | 2.45 |
| trim_monotonic | trimrange.step_min_mv | ≥ 0 mV | 1.05 | 0.55 | 1.45 |
| decision_time | decision.t_decide_ns | ≤ 4 ns | 1.281 | 1.800 | 1.043 |
| noise | noise.input_noise_mv (.noise) | ≤ 0.6 mV rms | 0.455 | 0.352 | 0.522 |
| convert_typical | converter.code_error_lsb, nominal devices | ≤ 4 LSB | 1 | – | – |
| convert | converter.code_error_lsb, 3 samples | ≤ 4 LSB | 1 | 1 | 1 |
| power_analog | converter.power_uw | ≤ 200 µW | 32.30 | – | – |
| model_agreement | converter.model_error_lsb | ≤ 1 LSB | not built | not built | not built |
| sndr, sndr_stretch | model.sndr_db | ≥ 56 dB, stretch 59 dB | not built | not built | not built |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | not built | – | – |
| flow_setup, flow_hold, flow_route, power_logic | flow.* | see the specification | not built | – | – |

The project's own rows, from the same run:

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| converter_offset | converter.residual_offset_mv, 3 samples | ±2 mV | -0.988 to 0.938 | -0.287 to 0.413 | -1.287 to 0.313 |
| trim_step_target | trimrange.step_max_mv | ≤ 1.9 mV | 1.85 | 1.15 | 2.45, not met (listed) |
| comparator_memory | trim.hysteresis_after_mv, 16 samples | ±0.25 mV | -0.025 to 0.025 | -0.025 to 0.025 | -0.025 to 0.025 |

At tt the converter found trim code 0, and its analog power of 32.30 µW splits into
6.33 µW from vdd and 25.97 µW of reference charge (nominal devices, converter bench).
`make convert` prints the six codes: 972, 50, 767, 255, 563, 460 against the ideal 972,
51, 767, 256, 563, 460 (these from the converter bench at tt in the same run).
The switch stress target (`make stress`, ff_hot and ss_cold) breaks the switch's voltage
rule at both corners, and both misses are listed in `signoff/pending` with their figures.

### DAC, reference and top plate

After that run the DAC drivers' pull-up, the logic's bridge timing, the converter bench's
reference path and input edges, the top-plate estimate and the reference decoupling
changed (doc/failures.rst has the reasons). The figures below come from `signoff sim` runs
of the changed design on the schematic netlists with nominal devices (`--samples 0`). The
rows with mismatch samples and the rest of the tables above have not been run again on it.

| Row or figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dac_settling (dac_settling.error_lsb) | ≤ 0.25 LSB | 0.002 | 0.003 | 0.005 |
| dac_settling.vref_droop_mv | no row | 0.024 | 0.101 | 0.021 |
| top_plate_parasitic_p, _n (converter.cp_p_units, cp_n_units) | ≤ 2 Cu at ff_hot | 2.394 | 2.049 | 2.913, not met (listed) |
| converter.settling_error_lsb | no row | 0.0027 | 0.0021 | -0.0032 |
| converter.vref_droop_mv | no row | 0.043 | 0.053 | 0.066 |
| converter.code_error_lsb, six inputs or the sweep | ≤ 4 LSB | 1 (six inputs) | 1 (sweep) | 2 (sweep) |
| converter.power_uw | ≤ 200 µW at tt | 29.92 | 34.30 | 30.45 |

The settling deck steps every group with both sides switching, from kit flip-flops, and
takes about a minute a corner. With the first pull-up (the planted fault
dac_pullup_vdd_well) it reads 26.5 LSB at ss_cold. The ss_cold and ff_hot converter
figures come from `make sweep` (trim code 0 at both). The Cp figures do not depend on the
decoupling. At tt the converter bench found trim code 0 (residual offset +0.388 mV) and read 973,
50, 768, 255, 563 and 460 against 972, 51, 767, 256, 563 and 460. Its 29.92 µW split into
6.33 µW from vdd and 23.59 µW of reference charge.

`make sweep` read these codes, all with trim code 0 (residual offset +0.238 mV at ss_cold,
+0.537 mV at ff_hot):

| Input (LSB) | Ideal | ss_cold | ff_hot |
|---|---|---|---|
| -2.5 | 509 | 509 (0) | 509 (0) |
| +2.5 | 514 | 514 (0) | 514 (0) |
| +253.5 | 765 | 765 (0) | 766 (+1) |
| -253.5 | 258 | 257 (-1) | 257 (-1) |
| +381.5 | 893 | 894 (+1) | 894 (+1) |
| -381.5 | 130 | 129 (-1) | 128 (-2) |
| +445.5 | 957 | 958 (+1) | 958 (+1) |
| -445.5 | 66 | 65 (-1) | 64 (-2) |
| +477.5 | 989 | 990 (+1) | 990 (+1) |
| -477.5 | 34 | 33 (-1) | 32 (-2) |
| +125.5 | 637 | 637 (0) | 637 (0) |
| +61.5 | 573 | 573 (0) | 573 (0) |
| +29.5 | 541 | 541 (0) | 541 (0) |
| +189.5 | 701 | 701 (0) | 701 (0) |
| +240.5 | 752 | 752 (0) | 753 (+1) |
| -240.5 | 271 | 270 (-1) | 270 (-1) |

+240.5 LSB, which read 768 at ss_cold with the first pull-up, now reads 752. The three
codes two low at ff_hot come from the gain that Cp of 2.9 Cu leaves and the comparator's
higher trip point in conversion mode, and are listed in `signoff/pending`.

## Use

Two commands set up a fresh machine and run everything. The first builds the netlists and
the logic, trims the converter at tt in trim mode and converts six DC inputs at code
centres, then prints the codes. Its bench took 21 minutes within CI's sign-off run, where eight
simulations shared the cores; alone it takes less.

    make convert

The second runs the tests of the trim procedure and measurements, the logic's Icarus and
d_cosim tests, the switch stress target, and then the sign-off:

    make test

A third, outside CI, converts inputs that sit 2.5 LSB inside a threshold of one of the
first five decisions, on the side that a late DAC step would cross, with nominal devices at
ss_cold and ff_hot. The two corners run side by side for about 35 minutes, and the target
fails if a run gives no code.

    make sweep

The project needs `signoff`, the sign-off command installed on the machine, besides
ngspice with d_cosim and vlnggen, xschem, Icarus Verilog and tclsh with tcllib, and the
SKY130 PDK under `PDK_ROOT`. The sign-off run's last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
`signoff/pending`, which lists every row not met and every part not built yet.

## Verification

`.ci/run` installs the Debian packages that it calls, builds everything from source in a
fresh `build/`, runs `make test`, prints `signoff/pending` and the minutes of each bench,
and passes with an empty HOME. `make test` runs, in order:

- `tests/run.tcl`: tcltest cases of the measurements (trip points, trim figures, code
  errors, top-plate parasitics, power, the settling error that the bottom plates leave at
  an evaluation edge, the worst of a list by magnitude, the Liberty table lookup that
  times the logic's bridges), the trim procedure on a model comparator, the trim
  procedure on the comparator bench with planted offsets of +9 and -14 mV, 0.9 of a
  measured step, an offset beyond the range and a stuck output, and the decision bench
  on stand-in fixtures with known answers. A failing case that `signoff/pending` lists
  is reported as a listed miss; one case is (a unanimous pair on a model with memory).
- `make logic-test`: the Icarus bench of the SAR logic, then a d_cosim smoke run of three
  conversions through the logic built by vlnggen.
- `make stress-check`: `make stress`, the bootstrapped switch at ff_hot and ss_cold with
  alternating full-scale samples, judged against its voltage rule. It fails at both
  corners at present, and both misses are listed. A run that cannot be judged fails even
  where its miss is listed. The tests of its judge are in `tests/stress_worst.test`.
- `signoff run signoff/demitra.toml`: every row at every corner and sample that it names,
  and the planted faults: the top trim bit with 14 units a side, which must fail
  trim_monotonic, and the DAC drivers' first pull-up (a plain pfet with its n-well on
  vdd), which must fail dac_settling.

Outside CI, `make sampling` tracks full-scale steps through the switch at ss_cold, fails
if a step is more than half an LSB off at the end of tracking, and prints the on-resistance
and the step that the sampling edge leaves on the top plate.

The last CI run on a clean clone took 115 min 22 s, far over the 30-minute aim: the sign-off
run's rows took 77 minutes (4640 s) and its planted fault 17 minutes (1005 s), the tests
before it about 20 minutes. Its benches, from first start to last end with up to eight
simulations at once:

```
converter     10 runs   38.0 min from first start to last end, longest run  22.4 min
decision       3 runs    3.6 min from first start to last end, longest run   3.2 min
noise          3 runs    0.2 min from first start to last end, longest run   0.1 min
trim          48 runs   40.0 min from first start to last end, longest run   8.0 min
trimrange      3 runs   23.1 min from first start to last end, longest run  22.6 min
```

The trim bench runs 48 times (16 samples at three corners) and the converter bench 10 times
(nominal at tt and three samples at each corner), each in one ngspice process at one thread.
These minutes come from `.ci/bench_minutes.tcl` run on that CI run's folders after a fix:
the copy in that run counted a link to the logic's library by the library's own time, and
printed 98.5 minutes for the converter.
