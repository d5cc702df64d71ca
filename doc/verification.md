# Verification

`.ci/run` installs the Debian packages that it calls, builds everything from source in a
fresh `build/`, runs `make test`, prints `signoff/pending` and each bench's minutes, and
passes with an empty HOME. `make test` runs three groups and the sign-off of every
configuration side by side:

- `tests/run.tcl`: tcltest cases of the measurements (trip points, chunked ramps, trim
  figures, code errors, top-plate parasitics, the arrays' DNL, power, settling error, the
  Liberty lookup of the logic's bridges, the flow's timing, routing and power reports), the
  noise bench on a resistor of known noise, the test runner itself, the stress judge, the
  trim procedure on a model comparator, the trim procedure on the extracted comparator with
  planted offsets of +9 and -14 mV, 0.9 of a measured step, an offset beyond the range and
  a stuck output, the decision bench on stand-in fixtures with known answers, the model's
  fits and SNDR measurement on known records, its array and switch decks on stand-ins of
  known capacitance and resistance, and the model itself in Icarus (the trim procedure on
  planted offsets and steps, codes at known inputs and capacitances, late and lost
  decisions, a garbled parameter, a sampling instant that is shifted, moves or cancels
  between the sides), the sampling bench's one-instant fit, the well diodes' workaround and
  the drawn switch's well check. The five trim cases run as processes of their own. A
  failing case that `signoff/pending` lists is a listed miss; one case is (a unanimous pair
  on a model with memory). A listed miss that passes fails the run.
- `make logic-test`: the logic bench and its reset test in Icarus (Logic bench), then a
  d_cosim smoke run of three conversions through the logic built by vlnggen.
- `make stress-check`: the bootstrapped switch at ff_hot and ss_cold with alternating
  full-scale samples, each device judged against its own kind's rating. Both corners break
  the rule and are listed, and every figure and duration of a listed miss must stay within
  its ceiling in `signoff/stress_ceilings`; a run that cannot be judged fails even where
  its miss is listed.

`signoff run` judges `signoff/comparator.toml` (DRC, LVS, extraction, the decision
bench on the extracted cells, the trim-range bench at tt for trim_monotonic, and two planted
faults: one finger of M1 drawn with its drain on din, which LVS must catch, and the top trim
bit with 14 units a side, which must fail trim_monotonic), `signoff/bootstrap_switch.toml` (DRC, LVS against the LVS netlist without the well
diodes, extraction and the sampling bench on the extracted switch, and two planted layout
faults that `make layout` must report: the isolated well's tap ring stubbed to vss, and the
deep n-well's tap deleted) and `signoff/demitra.toml` (every row at every corner and sample, and the
planted faults: the DAC drivers' first pull-up, which must fail dac_settling, the switch's hold pull-down of
the gate with its gate on sample, which must fail switch_startup, the ninth decision's single
unit switched on the wrong side, which must fail logic_bench, and the P array's two
smallest groups swapped in the core's port list, which must fail core_array_dnl).

## Logic bench

The logic bench (`benches/logic.tcl`) compiles two testbenches of the unchanged
`rtl/sar_logic.sv` in Icarus, in its own run folder, and fails when either does not compile
or exits non-zero.

- The reset test (`benches/logic/reset_tb.sv`) asserts reset in each of the logic's 42
  states (every cycle of a conversion and of a trim frame, the recharge cycle included,
  and counts 5 to 14 of the recharge frame after trim mode, whose count 15 is the
  conversion's own), in both clock phases and with a mode change pending. trim_mode and comp are unknown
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
| trim mode left in the low phase of a deciding cycle | that decision is dropped, the 11 cycles of the recharge frame keep sample and valid low, conv_en_b high and the DAC at its starting state, and the conversion that follows reads its code |
| every exit from trim mode, timed apart from the cycle checks | sample low in the 11 cycles from the edge that sees trim_mode low, and the first valid 26 cycles after that edge (both exits of the bench counted) |
| asynchronous reset in a conversion and in trim mode, trim mode high out of reset | reset values, then normal operation |

`signoff sim signoff/demitra.toml logic --corner tt` on 6497050 read failures 0 and
reset_unknowns 0, so both rows were met. The logic bench made 100,825 checks over 1,038
conversions and 122 trim decisions, and the reset test 17,692 checks in 153 resets. Both
run on the model in Icarus, and the command took 3 s. On a copy with the planted fault,
the same bench read failures 10,268 (logic_bench missed) with logic_reset still met. In
the CI run of db3e702 both rows read 0 and the planted logic fault was caught.

## Array DNL

The row core_array_dnl judges the converter's two arrays as they sit on its core. The
array bench (`benches/array.tcl`) runs the AC deck that the model bench fits on
`spice/adc_core.spice`, with both arrays as the schematic cdac, the top plate's straps and
spine from the drawn array and the estimated route on to the switch and comparator, and
reads each side's 17 node capacitances and its whole top plate. `measure::array_dnl` then
steps the differential top plate through the ten decisions as sar_logic switches the
plates from PLATE_START. Each code's bin lies between its highest threshold decided 1 and
its lowest decided 0, and is empty where they cross, so a step that overshoots reads as a
missing code. The LSB is the mean bin of codes 1 to 1022, and the figure is the largest
magnitude of the DNL over those codes, held to the 0.5 LSB that the specification gives
the drawn array. A run takes a few seconds, so the planted fault on the small groups now
costs one short bench where sndr took nine model benches.

`signoff sim signoff/demitra.toml array --corner C` on 32f7658 gave these schematic runs,
in LSB with the worst code in parentheses:

| Corner | Sample 1 | Sample 2 | Sample 3 | LSB |
|---|---|---|---|---|
| tt | 0.0551 (511) | 0.0705 (512) | 0.0392 (768) | 2.3414 mV |
| ss_cold | 0.0534 (511) | 0.0683 (512) | 0.0381 (256) | 2.3424 mV |
| ff_hot | 0.0569 (511) | 0.0728 (512) | 0.0404 (256) | 2.3402 mV |

Every worst bin is a narrow one at a major transition, and the row was met at every
sample with a margin of about 0.43 LSB. With nominal devices (`--samples 0`) tt read
0.00045 LSB at code 64. On a copy with the planted fault array_small_groups_swapped, the
same run at tt read about 19.8 fF on the P array's nodes 12 and 13 and 39.7 fF on nodes 14
and 15, and DNL of 1.001, 1.002 and 1.000 LSB (codes 4, 3 and 7), so the row was missed
at all three samples.

## CI run

The CI run behind the README's figures (`.ci/run` on a clean clone of 09a404f, empty HOME,
with a read-only copy of the shared documents beside it, on an otherwise idle 8-core
machine) took 52 min 32 s of wall time, over the 50 minutes that CI must keep to, which is
listed in `signoff/pending`. It ended SIGNOFF PASS for demitra, comparator and
bootstrap_switch. All eight planted faults were caught, the tests read 389 passed with one
listed miss, and both stress corners were listed misses within their ceilings. demitra's
rows took 2875 s and its four planted faults 256 s after them. Its benches, in
single-thread minutes and from first start to last end, with the sign-off's runs sharing
the cores with the tests and the stress target:

```
build/signoff/bootstrap_switch/spec
sampling         3 runs    11.8 single-thread min    4.0 min from first start to last end, longest run   4.0 min
build/signoff/comparator/spec
decision         3 runs    20.8 single-thread min    7.0 min from first start to last end, longest run   7.0 min
trimrange        1 runs     8.9 single-thread min    8.9 min from first start to last end, longest run   8.9 min
build/signoff/demitra/spec
array            9 runs     0.7 single-thread min    0.4 min from first start to last end, longest run   0.1 min
converter       10 runs   193.9 single-thread min   26.5 min from first start to last end, longest run  24.3 min
dac_settling     3 runs     8.0 single-thread min    3.9 min from first start to last end, longest run   2.9 min
decision         3 runs    11.5 single-thread min    4.2 min from first start to last end, longest run   4.1 min
flow             1 runs     2.8 single-thread min    2.8 min from first start to last end, longest run   2.8 min
logic            1 runs     0.0 single-thread min    0.0 min from first start to last end, longest run   0.0 min
model            9 runs    31.0 single-thread min    6.7 min from first start to last end, longest run   3.7 min
noise            3 runs     0.2 single-thread min    0.2 min from first start to last end, longest run   0.1 min
startup          9 runs     6.4 single-thread min    2.0 min from first start to last end, longest run   0.9 min
trim            48 runs   190.3 single-thread min   20.1 min from first start to last end, longest run   7.3 min
trimrange        3 runs    14.9 single-thread min    6.2 min from first start to last end, longest run   5.4 min
```

Against the run of db3e702 (70 min 51 s), three changes were made:

- The sampling-instant deck reads one track from the operating point (41b4dae). Run alone
  with `signoff sim` at tt, a model run then took about 2.8 minutes in place of 3.5, and
  the switch's sampling runs 1.5 to 1.7 minutes at the three corners with the same
  sampling_error.
- The swapped small groups are aimed at core_array_dnl, whose array bench takes 3 s a run,
  in place of sndr's nine model runs, and the trim array's fault is planted in the
  comparator's configuration, which runs the trim-range bench at tt. signoff splits a run's
  cores among its faults, so demitra's four faults kept two cores each and took 4.3 minutes
  in place of 27.
- demitra's run takes two cores more than the machine has (09a404f), so that the
  converter's ten runs start together instead of in two waves.

What remains is one chain of runs. The rows run in the order of the specification's
table, so the 48 trim runs come before the converter's, which started 21 to 24 minutes in.
The longest converter run (ff_hot sample 2, whose neighbour vote tied and was taken again
with 51 decisions, 515 cycles against about 395) then took 24.3 minutes with ten
simulations on eight cores, and the faults followed. A rehearsal on cc4c59a, before the
last change and with two other transistor simulations on the machine, took 66 min 48 s;
its converter runs started 30 minutes in, eight and then two. A third attempt on edf2cbc
gave the demitra run four cores over the machine's, so that each fault got three and the
model could run beside the converter. Its faults took 168 s in place of 256, but with
twelve runs in flight the converter's started 23 to 26 minutes in and the longest took
33 minutes, so CI took 62 min 25 s and the change was reverted. Two other changes were
measured and dropped: KLU in place of ngspice's default solver cut a trim-range run at tt
by 5 % and moved one trip point by a 0.1 mV step, and did not speed the converter tester
at all.

## Targets outside CI

Each is run on its own with make, outside CI, and its result is recorded here or in `doc/`.

| Target | What it runs | Last result |
|---|---|---|
| `make stress` | the switch's voltage rule at ff_hot and ss_cold, each device by its own kind | rule broken at both, listed, after three attempts. The thick devices (MP3, MPx, MP8) meet their 5.0 V and 10.5 V ratings and miss only on forward bias (MPx 117 mV at ff_hot, 19.7 ns above 50 mV a sample). The worst thin-oxide miss is \|Vgd\| of MN11 and MNd at track start, 2081 mV at ff_hot for 10.1 ns and 1679 mV at ss_cold for 37.7 ns a sample; the phase logic's overshoots (up to 43 and 62 mV) last through hold. Every figure is capped in `signoff/stress_ceilings` (Design failures, "Stress judge of one kind"; schematic, 326155b) |
| `make sampling` | full-scale steps through the switch at ss_cold | within half an LSB after 46.2 ns rising and 36.1 ns falling of 156 ns; the sampling edge steps the top plate by -1.46 and -1.03 mV; on-resistance 94.4 Ω from 0.3 to 1.5 V (schematic, 590ecb1) |
| `make sweep` | inputs 2.5 LSB inside the first five thresholds, ss_cold and ff_hot | the table above, every input within one code at both corners |
| `make crossings` | each block's shortest bench at five crossings | the table below |
| `make offset-budget` | the comparator's offset by stage | `doc/offset_budget.rst` |
| `make conversion-offset` | the residual offset in trim mode and by the first decision of whole conversions, tt and ss_cold | the same within one 0.05 mV fine step on 008e062 (the circuits of the CI run of 09a404f, with the recharge frame after trim mode), as on 55ec4bd: -0.637 mV in both modes at tt, -0.562 and -0.538 mV at ss_cold, trim code -1 at both, nominal devices |
| `make flow` | the stock OpenROAD flow on the logic and the flow bench's figures, into build/flow | Logic flow, every row met |
| `make step-compare` | trip points at two largest time steps | Design failures, "CI over its time" |
| `make tone` | 32 conversions of a -1 dBFS tone near Nyquist through the trimmed converter, tt and ss_cold, against the model and against the tone at one fitted instant | on e9b7fbc and again on 6497050 with the same codes, with the logic's recharge frame after trim mode (the circuits of db3e702, nominal devices): model within 1 LSB of the transistors on all 32 conversions at both corners, 1 LSB apart on 6 at tt and 8 at ss_cold, the first after trim mode equal at both; tone at one instant 0.49 and 0.65 LSB (the first conversion 0.35 and 0.14 LSB), 61.20 and 61.31 dB (`doc/model.rst`) |
| `make trim-recharge` | the extracted switch at ss_cold and 1.44 V through six trim-mode frames, the logic's recharge frame and four conversions: the boost before each track and the gate over the input 5 and 100 ns into it | on e9b7fbc: 1.21 to 1.31 V of boost in trim mode, 1.610 V before the first conversion against 1.614 V before the later ones, gate 1.487 against 1.491 V over the input at 100 ns; without the frame (55ec4bd) 1.318 V and 1.242 V (Design failures, "First conversion after trim mode") |
| `make plots` | the datasheet's curves from the last sign-off run's folders, with gnuplot | `doc/plots/*.png` |

`make crossings` ran on the circuits of the CI run of 590ecb1, with the comparator, trim
array and bootstrapped switch drawn and extracted, the settling bench's flip-flops clocked
late so that the DAC lines arrive at their 6 ns budget, the switch's sampling bench added,
nominal devices and the other blocks as schematics. Its first run, with Ck at 9 µm, found
the switch off at ss, -40 C, 1.62 V (Design failures, "Switch that stayed off at the slow
crossing"). With Ck at 11 µm every block worked at every crossing, and every row that these
benches print was met:

| Crossing | decision_time | trim range up / down | largest step | DAC settling | sampling error | converter code error (trim code, residual offset) | Cp |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 3.388 ns | 30.85 / 31.30 mV | 1.25 mV | 0.006 LSB | 0.400 LSB | 0 LSB (-1, -0.562 mV) | 1.54 Cu |
| ff, 85 C, 1.62 V | 2.087 ns | 37.95 / 38.90 mV | 1.50 mV | 0.005 LSB | 0.367 LSB | 0 LSB (-1, -0.263 mV) | 1.49 Cu |
| ff, -40 C, 1.98 V | 1.948 ns | 36.05 / 36.60 mV | 1.45 mV | 0.006 LSB | 0.334 LSB | 1 LSB (-1, -0.788 mV) | 1.49 Cu |
| ss devices, low R and C, 27 C, 1.8 V | 2.797 ns | 36.45 / 37.00 mV | 1.45 mV | 0.006 LSB | 0.427 LSB | 1 LSB (-1, -0.663 mV) | 1.84 Cu |
| ff devices, high R and C, 27 C, 1.8 V | 1.974 ns | 38.65 / 39.40 mV | 1.50 mV | 0.008 LSB | 0.345 LSB | 0 LSB (-1, -0.613 mV) | 1.26 Cu |

Mismatch samples were not run at the crossings.

### Switch turn-on at the skewed crossings

`make crossings` has two more crossings for the switch: sf and fs devices at -40 C and
1.62 V with low resistors and capacitors (`sf_cold_low`, `fs_cold_low`). At those two the
switch's benches also run on a copy of the extracted netlist whose Ck has 0.7 of its area
(8 µm square cut to 6.69 µm, `spice/switch_copy.tcl`). The turn-on bench
(`benches/turn_on.tcl`, at every crossing) drives one switch at each of 0.36, 0.9 and
1.44 V through 200 Ω into 10 pF and reads the gate less the input 5 ns after the second
rise of sample. The check is that this reaches 1 V.

We ran `tclsh benches/crossings.tcl sf_cold_low turn_on sampling` and the same at
`fs_cold_low` on a97f05d, whose drawing of the switch is LVS clean against its schematic
(`signoff run signoff/bootstrap_switch.toml --only lvs`). The same runs on 3ee2909, whose
switch is still that drawing, read the same figures in all four rows, and `signoff run
signoff/bootstrap_switch.toml -j 2` passed there (sampling error 0.359, 0.370 and 0.359 LSB
at tt, ss_cold and ff_hot, extracted). The other five crossings and benches were not rerun.

| Crossing | Ck | gate - input at 0.36 / 0.9 / 1.44 V | sampling error |
|---|---|---|---|
| sf, -40 C, 1.62 V, low R and C | 8 µm | 1.286 / 0.903 / 0.447 V | 0.351 LSB |
| sf, -40 C, 1.62 V, low R and C | 0.7 of the area | 1.287 / 0.906 / 0.451 V | 0.461 LSB |
| fs, -40 C, 1.62 V, low R and C | 8 µm | 1.431 / 1.136 / 0.707 V | 0.418 LSB |
| fs, -40 C, 1.62 V, low R and C | 0.7 of the area | 1.430 / 1.135 / 0.705 V | 0.423 LSB |

The switch turns on and off in every case, and the sampling error stays under the row's
0.5 LSB with Ck cut. The gate misses 1 V at 1.44 V in all four and at 0.9 V at sf: it
rides on cb, which MN9 charges from the input over about 10 ns (Design failures, "Gate
late at the top of the input range"). Three circuit changes that met the turn-on on the
schematic lengthened the thin devices' overstress in `make stress`, so none was drawn (Design
failures, "Switch turn-on and stress, attempt 1" to "attempt 3"). The drawing of 55d050d,
before MPx, MNg and MP20 were changed, read 0.44 and 0.85 V at 0.36 V (fs, sf), -0.59 V
at fs with Ck cut, and its sampling bench failed at sf and at fs with Ck cut (Design failures, "Extracted turn-on
lost to MPx at the skewed crossings").

On 199d053's schematic the same bench read 1.469 / 1.168 / 0.733 V at ss_cold, 1.517 /
1.396 / 1.048 V at fs and 1.494 / 1.327 / 0.957 V at sf (both -40 C, 1.62 V, low R and C).
On 3ee2909's schematic, with the ss_cold header of `trim/spice.tcl` (the kit's ss section
and its nominal resistors and capacitors), it read 1.481 / 1.220 / 0.798 V.
Mismatch samples were not run.

## Sweep

`make sweep` converts inputs 2.5 LSB inside a threshold of one of the first five decisions,
on the side that a late DAC step would cross, at ss_cold and ff_hot with nominal devices.
Its last run was on head 69778ca (which differs from 7f9d75d in documents, comments and
the pending list only), with the first bootstrapped switch as a schematic, before the
switch was redrawn and drawn, so its codes are not those of the current converter. The converter trimmed itself to code 0 at ss_cold (residual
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

## Model figures

The model's figures below come from `signoff sim signoff/demitra.toml model --corner C` on
the circuits of head 69778ca, with the first bootstrapped switch (its on-resistance is the
103.6 Ω below; the redrawn switch reads about 94 Ω) and without the sampling instant in the
model. They were not run again on the current switch, whose sndr figures from CI are in the
README. The SNDR is the model's own figure (model, not transistors),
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

`signoff sim signoff/demitra.toml converter --corner tt --samples 0` on the same head and
first switch fitted the model's DC figures from its own netlist and process. The converter trimmed itself to code -1
(residual offset -0.637 mV) and read 973, 51, 768, 256, 563 and 460, and the model with
that offset, the array's capacitances and the switch's R_on read the same six codes, so
model_error_lsb is 0. The model's part of that bench (the array and switch decks, and the
model's compile and run in Icarus) took 3 s of its 15.8 minutes. In the CI run
model_agreement read 0 or 1 LSB on every sample at every corner.

The planted fault array_small_groups_swapped, applied to a copy of the project, made the
model bench fit 19.85 fF on the P array's nodes 12 and 13 and 39.69 fF on nodes 14 and 15
at tt, and read sndr of 48.51, 48.55 and 48.54 dB at tt, ss_cold and ff_hot with nominal
devices (`signoff sim` on the copy), each under the 56 dB row.

## Reference, top plate and trim unit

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

