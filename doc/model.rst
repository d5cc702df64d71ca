Real-number model
=================

``model/demitra.sv`` holds ``demitra_analog``, a real-number model of the converter's
analog core with exactly the digital ports of ``adc_core``, and ``demitra``, which joins it
to the unchanged ``rtl/sar_logic.sv``. It runs in Icarus (``iverilog -g2012``). The
differential input is the real variable ``vin`` of ``demitra_analog`` in volts, which a
testbench sets by hierarchical reference. ``benches/model_tb.sv`` runs the macro in trim
mode, on DC inputs or on a tone.

Equations
---------

- **Sampling.** While sample is high each top plate follows its own input (vcm ± vin/2)
  through R_source + R_on(input) into the side's whole capacitance, so each held value is
  the input's share (1 − e^(−t/τ)) plus the old held value's share e^(−t/τ). R_on is a
  quadratic in the input's distance from vcm. Each side keeps the value that its plate had
  at its own sampling instant t_s(input) after the fall of sample, where each side's t_s
  is interpolated between its own five fitted levels, so that an instant that moves with
  the input, or differs between the sides, reaches the codes. The input is taken as held between the testbench's updates, and each
  stretch is an exact exponential. The model reads an instant before the fall back from
  the stretches of the track, and for a later one it follows the input until the instant.
- **DAC.** In hold each bottom-plate node that has moved from its level at the sampling
  edge moves its top plate by its own capacitance over the side's whole capacitance,
  Cp included. The logic's merged-capacitor switching is the RTL's own.
- **Comparator.** At each clk fall with conv_en_b low it decides the sign of
  v + offset(code) + n, with offset(code) = offset0 − Σ step_k·b_k. A set bit adds its up
  step to the trip point when trim_sign is 1 and takes its down step off when it is 0.
  n is Gaussian from a fixed seed.
- **Decision time.** A decision lands on comp t0 + τ_latch·ln(vdd/\|v\|) after the clk fall.
  One that lands after the clk rise reaches the logic a cycle late, and one that has not
  landed when the comparator resets (reset_ns after the rise) is lost, so comp keeps its
  old value.

The model leaves out kT/C noise (0.03 mV at Ct of 10 pF), charge injection, kickback,
DAC settling, reference droop and the comparator's memory. The sampling-instant deck
measures the switch's step as it opens, which the model does not use yet.

Parameters
----------

The file named by ``+params=FILE`` holds one ``name value`` a line. A name that the model
does not know, or a line without exactly one number, stops the run. Names that the file
leaves out keep the nominal tt figures built into the model.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Fitted from (model bench)
   * - ``offset0_mv``
     - input offset at code 0, the negative of the trip point
     - offset ramps at code 0 on the comparator tester
   * - ``step_up0_mv`` .. ``step_up4_mv``
     - trip-point rise of each bit with trim_sign 1
     - a rising 0.1 mV ramp at codes +1, +2, +4, +8 and +16
   * - ``step_down0_mv`` .. ``step_down4_mv``
     - trip-point fall of each bit with trim_sign 0
     - the same at codes -1 to -16
   * - ``t0_ns``, ``tau_latch_ns``
     - decision time law
     - clk to comp at 1, 2, 4, 8 and 16 mV beyond the trip point, both edges, a straight
       line in ln(vdd/overdrive)
   * - ``noise_mv``
     - comparator input noise, rms
     - ``benches/noise.sp`` (an estimate from .noise)
   * - ``cap_p0_ff`` .. ``cap_n16_ff``, ``cp_p_ff``, ``cp_n_ff``
     - each bottom-plate node's capacitance and each top plate's parasitic
     - ``blocks::array_deck`` on ``adc_core`` with every bottom plate at vss: a probe
       current for the whole top plate, then the share of a vref swing on each node alone.
       The converter bench's Cp figures come from the same deck at the DAC's starting
       state
   * - ``ron0_ohm``, ``ron1_ohm_per_v``, ``ron2_ohm_per_v2``
     - R_on about vcm
     - the bootstrapped switch tracking a 10 mV/ns ramp into a kit MIM, read at vcm and
       ±0.3 V and ±0.6 V from it
   * - ``instant_level0_v`` .. ``instant_level4_v``, ``instant_p0_ns`` .. ``instant_p4_ns``,
       ``instant_n0_ns`` .. ``instant_n4_ns``
     - each side's switch opening after the fall of sample at five single-ended levels
       about vcm, rising
     - ``blocks::sampling_instant``: 3 mV/ns ramps through both switches into their arrays
       and DAC drivers that cross vcm and ±0.3 V and ±0.6 V from it as sample falls,
       rising and falling, read by the held value, plus the model's own lag in track
   * - ``r_source_ohm``, ``vdd_v``, ``vref_v``, ``vcm_v``, ``seed``, ``reset_ns``
     - bench and corner figures
     - the corner, the sample's seed, and 0.3 ns for the nor2

Benches
-------

The model bench (``benches/model.tcl``) fits every parameter from block simulations at
its own corner and sample, runs the production trim procedure on the model through
``model_tester`` (the same set_code and decisions interface as the transistor testers),
then converts 2,048 samples of a coherent tone at bin 1,023 (999 kHz) at -1 dBFS with
noise on. The FFT is tcllib's ``math::fourier`` with no window, and the SNDR counts every
bin but DC and the tone. A run takes 191 to 208 cycles of the comparator tester, 15 of
them for the decision times, and 1.3 to 1.5 single-thread minutes under ``signoff sim``.
The AC deck, the switch deck and the noise deck take a few seconds each, the
sampling-instant deck about 75 s with the arrays as its load and two samples a
transient (12 s into a MIM with one before), and the trim search about 1 s in Icarus. The tone takes
22 s, because the testbench moves it every 0.2 ns to its value in the middle of each
step, so that the held input does not lag the tone by half a step (0.5 ns with the 1 ns
steps taken at their start before). The cycle counts and minutes above predate the
sampling instant. On f194488 ``signoff sim signoff/demitra.toml model`` read an sndr of
59.86 to 60.00 dB on the three mismatch samples at tt and 60.16 to 60.42 dB at ss_cold
(extracted switch and comparator, schematic array), with each side's instant fitted on its
own: at ss_cold the two sides' openings at vcm differ by 13 to 35 ps.

The converter bench fits the model's DC figures from its own netlist and process: the
residual offset that it ramped at the code found (the model then runs at code 0 with that
offset), and the array and switch from decks on the same cells. It converts the six DC
inputs on the model with noise off and prints the largest code difference as
``model_error_lsb``.

Sampling instant
----------------

``blocks::sampling_instant`` loads the two switches as the converter does. Each drives its
own array from 200 Ω, with its 17 DAC drivers at the starting state, the reference through
1.5 Ω and the decoupling cell, and a kit nfet of the comparator's input pair on the top
plate. Sample comes through 500 Ω with 0.1 ns edges. Each of ten transients in one ngspice
run holds for 200 ns to charge the boost capacitors and samples twice, 500 ns apart, since
the first track after the operating point can find the boost short of its steady state
(Design failures, "Sampling-instant deck read on the first track"). Each source ramps at
3 mV/ns through one level as sample falls the second time, the n side mirrored about vcm,
so that each side sees vcm and ±0.3 V and ±0.6 V from it, rising and falling. The top plate's value
80 ns after the fall gives the time at which its source ramp had it, counted from sample's
fall at vdd/2 on the switch pins. At each level and side:

- the sampling instant is the mean of the rising and falling readings,
- the step (the charge that the opening switch leaves) is half their difference times
  the slope,
- the lag is the drop from the source to the top plate 10 ns before the fall over the
  slope, printed for the record,
- the held value's move from 2 ns after the fall to the first decision (half a cycle,
  15.6 ns, after it), and from there to 150 ns after the fall, is printed for the record.

In track each driver's resistance carries its group's share of the charging current, and
the bottom plates relax after the switch opens, so the held value lags by the slope times
the sum of (C_g/C_total)·R_g·C_g on top of the top plate's own lag. A kit MIM as the load
leaves that term out. With the opening taken as the instant plus the deck's lag, the MIM
deck read 0.160 ns at tt on the redrawn switch's schematic, and the loaded deck -0.412 ns on
the schematic of 5e44e29. The slope is about the steepest
of a -1 dBFS tone near Nyquist on one side, so a step of 2 mV moves each reading by 0.7 ns,
and the mean cancels it. The model's t_s at each level is the instant plus the model's own
lag in track, (R_source + R_on)·C_total from its fitted switch and array, so that the model
holds the input that the transistors held. The deck's lag is about 0.23 ns longer at tt,
because the source also charges about 1.2 pF on the switch's input side (the boost network
through MN9 in track): on the schematic at tt the source's resistor carried 34.2 µA on the
3 mV/ns ramp and the switch 30.5 µA. The deck took 42 s at tt with the schematic switch
with one sample a transient, and takes 74 s at ss_cold with two.
The sampling bench on the extracted switch (``signoff sim signoff/bootstrap_switch.toml
sampling --samples 0`` on f194488) takes its instant from this deck:

.. list-table::
   :header-rows: 1

   * - Input
     - tt: instant, lag, step
     - tt: move to and after the first decision
     - ss_cold: instant, lag, step
     - ss_cold: move to and after the first decision
   * - 0.3 V
     - -3.383 ns, 3.129 ns, -1.46 mV
     - -0.032, -0.047 mV
     - -3.864 ns, 3.650 ns, -1.03 mV
     - 0.026, -0.041 mV
   * - 0.9 V
     - -3.393 ns, 3.137 ns, -1.81 mV
     - -0.084, -0.142 mV
     - -3.881 ns, 3.661 ns, -1.34 mV
     - 0.137, -0.141 mV
   * - 1.5 V
     - -3.402 ns, 3.143 ns, -2.13 mV
     - -0.151, -0.225 mV
     - -3.895 ns, 3.670 ns, -1.62 mV
     - -0.009, -0.219 mV

The tone through both switches and arrays in the same bench fits one instant of -3.383 ns
at tt and -3.888 ns at ss_cold, within 0.03 ns of the deck's, and sampling_error reads
0.376 and 0.387 LSB. The held value still moves by up to 0.23 mV (0.1 LSB) after the first
decision, which the model leaves out.

Because the two sides sample the input's two halves, only the part of t_s that is even in
the input moves the differential instant. For the first switch t_s is 11.40, 10.86, 8.08,
1.01 and 0.72 ns from 0.3 to 1.5 V, so the differential instant moves by about 2 ns over
the range. At ss_cold it reaches 23.5 ns at 0.3 V, past the first decision, which then
sees that side's plate still tracking. Into a MIM the redrawn switch kept t_s within
0.002 ns of 0.160 ns at tt and of 0.215 ns at ss_cold (schematic).

Tone through the transistors
----------------------------

``make tone`` (outside CI) runs the converter bench with CONVERTER_TONE set at each corner
of TONE_CORNERS (tt and ss_cold), with nominal devices. After the trim search in trim mode
and the residual offset, the converter takes 32 conversions of a coherent tone at bin 15
(937.5 kHz) at -1 dBFS, and the bench reads each conversion's fall of sample. The model
then converts the same tone, with the tone's phase at its first fall of sample equal to
the transistors', with the figures that the converter bench fits from the same netlist
(residual offset, array, R_on and t_s) and noise off. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``tone_model_error_lsb``
     - largest difference between a transistor code and the model's
   * - ``tone_fixed_model_error_lsb``
     - the same for the model with every instant at the fall of sample
   * - ``tone_instant_ns``, ``tone_offset_lsb``
     - the one instant after each fall and the offset that fit the transistor codes best
   * - ``tone_instant_error_lsb``
     - largest difference between a transistor code's centre and the tone at that instant
   * - ``tone_sndr_db``, ``model_tone_sndr_db``, ``fixed_model_tone_sndr_db``
     - SNDR of the 32 codes of the transistors, the model and the fixed-instant model

The fixed-instant model differs from the transistors mostly by the constant part of the
instant, so its code difference is large even where its SNDR is high. A run is about
1,000 cycles of the converter tester: the first took 28 minutes at tt with three other
simulations on the machine, and the redrawn switch's two corners 19 minutes side by side.
The redrawn switch's runs were made from a copy of the project at d0bc8d4 with
``cells/bootstrap_switch.sch`` of 0ed8d56 (MN1 2 µm long).

.. list-table::
   :header-rows: 1

   * - Run (nominal devices; array and DAC on schematics, comparator and trim array extracted, the switch as the run says)
     - Trim code
     - Model against transistors
     - Tone at one instant
     - SNDR, 32 codes: transistors, model, fixed instant
   * - a729d22 and 8b66257 (the same figures), tt, first switch
     - -1
     - 3 LSB (fixed instant 20 LSB)
     - 3.86 LSB at 2.962 ns
     - 47.37, 47.09, 61.40 dB
   * - d0bc8d4, tt, redrawn switch
     - 0
     - 2 LSB (fixed instant 2 LSB)
     - 0.47 LSB at -3.552 ns
     - 61.51, 60.47, 61.27 dB
   * - d0bc8d4, ss_cold, redrawn switch
     - 0
     - 3 LSB (fixed instant 2 LSB)
     - 0.63 LSB at -4.176 ns
     - 61.41, 61.60, 62.04 dB
   * - 42670d4, tt, redrawn switch drawn and extracted (Ck 9 µm)
     - -1
     - 3 LSB (fixed instant 2 LSB)
     - 0.87 LSB at -3.399 ns
     - 60.17, 60.98, 61.13 dB
   * - 42670d4, ss_cold, redrawn switch drawn and extracted (Ck 9 µm)
     - -1
     - 3 LSB (fixed instant 2 LSB)
     - 0.77 LSB at -3.887 ns
     - 60.73, 61.90, 60.90 dB
   * - 590ecb1, tt, redrawn switch drawn and extracted (Ck 11 µm)
     - -1
     - 3 LSB (fixed instant 2 LSB)
     - 0.88 LSB at -3.399 ns
     - 60.17, 60.98, 61.13 dB
   * - 590ecb1, ss_cold, redrawn switch drawn and extracted (Ck 11 µm)
     - -1
     - 3 LSB (fixed instant 2 LSB)
     - 0.76 LSB at -3.886 ns
     - 60.73, 61.90, 60.90 dB
   * - 170eecb, tt, the switch of 170eecb drawn and extracted; instant deck loaded with
       the arrays and drivers
     - -1
     - 2 LSB (fixed instant 2 LSB)
     - 0.88 LSB at -3.399 ns
     - 60.17, 61.70, 61.13 dB
   * - 170eecb, ss_cold, the same
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.77 LSB at -3.887 ns
     - 60.73, 61.34, 60.90 dB
   * - 47c6c91, tt, the switch of 47c6c91 drawn and extracted; each opening the deck's
       instant plus the model's own lag
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.88 LSB at -3.399 ns
     - 60.17, 61.41, 61.13 dB
   * - 47c6c91, ss_cold, the same
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.77 LSB at -3.887 ns
     - 60.73, 61.36, 60.90 dB
   * - f194488, tt, the switch of f194488 drawn and extracted; the instant read on each
       transient's second sample
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.88 LSB at -3.399 ns
     - 60.17, 61.41, 61.13 dB
   * - f194488, ss_cold, the same
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.77 LSB at -3.887 ns
     - 60.73, 61.36, 60.90 dB
   * - 55ec4bd, tt, the current switch (drawing of a97f05d, turn-on driven by MNx and MNg)
       drawn and extracted
     - -1
     - 1 LSB (fixed instant 2 LSB)
     - 0.73 LSB at -3.460 ns
     - 60.55, 61.65, 61.13 dB
   * - 55ec4bd, ss_cold, the same
     - -1
     - 2 LSB, the first conversion only (fixed instant 3 LSB)
     - 1.31 LSB at -4.065 ns, the first conversion only
     - 59.24, 61.84, 60.90 dB

The runs of 42670d4 and 590ecb1 simulate the drawn switch as extracted, as every converter
bench now does, with Ck at 9 µm and at 11 µm (Design failures, "Switch that stayed off at
the slow crossing"). The larger Ck moved no figure by more than 0.01 LSB or 0.01 dB.

The model with t_s follows the transistors code by code and in SNDR, and both miss the
sndr row's 56 dB with the first switch. With the redrawn switch the transistors read
within 0.63 LSB of one instant, and up to 590ecb1 the model's difference of 2 to 3 LSB was
a constant offset of its instant: fitted to one instant the same way, the model's codes
sampled 0.70 ns (tt) and 0.83 ns (ss_cold) after the transistors'. Two causes were found
(Design failures, "Sampling instant measured into a bare MIM" and "Model's opening set by
the deck's lag in track"). Loading the instant deck with the arrays and drivers brought the
offset to 0.23 and 0.26 ns on 170eecb, and opening the model's switch at the deck's instant
plus the model's own lag brought it to 0.035 ns (tt) and 0.040 ns (ss_cold) on 47c6c91,
where the model reads every code within 1 LSB of the transistors' at both corners. Reading
the deck on each transient's second sample (f194488) moved no code. The switch of 170eecb,
47c6c91 and f194488 is the one of 5e44e29. The deck now reads one track from the operating
point, where the boost capacitor starts fully charged, in a third of the time. On the model
bench (``signoff sim`` on 41b4dae, tt and ss_cold, three samples each, extracted switch and comparator)
that moved no instant by more than 4 ps at tt and 12 ps at ss_cold against the second-track
reading, and no SNDR by more than 0.05 dB. The remaining 1-LSB differences lean
one way: the model reads low codes a code lower and high codes a code higher, as a model
without the level-dependent hold step would.

The transistors' first conversion of the tone is their worst against one instant (0.88 LSB
at tt, 0.77 LSB at ss_cold); without it they read within 0.51 and 0.70 LSB. The tester
leaves trim mode and switches the tone on at the start of that conversion's track. Two
scratch runs at tt with the tester of 170eecb changed separate the two: with trim mode left
one conversion ahead of the record, the transistors read within 0.51 LSB of one instant
over all 32 conversions, whether the tone came on with trim mode's exit or at the start of
the record. The first conversion after trim mode is the one that is off (Design failures,
"First conversion after trim mode").

On the current switch (``make tone`` on 55ec4bd, whose circuits are those of the CI run of
db3e702) the model reads every code within 1 LSB of the transistors' at tt. At ss_cold it
does so on 31 of the 32 conversions, and the first conversion after trim mode reads 289
on the transistors against 287 on the model, 1.31 LSB from the tone at one instant (0.77 LSB
with the switch of 5e44e29). Without it the transistors read within 0.54 LSB of one
instant. Trim mode lowers sample for one cycle in sixteen, so the boost capacitor
recharges for 31 ns there against 344 ns between conversions, and ``make trim-recharge``
on the same circuits shows the first track after trim mode starting from 1.32 V of boost
against 1.61 V (Design failures, "First conversion after trim mode").

The logic now holds the switch open for a conversion's 11 hold cycles after trim mode,
and the tester waits that frame out before it switches the tone on at the first track.
``make tone`` on e9b7fbc (the circuits of the CI run of db3e702, nominal devices) read the
model within 1 LSB of the transistors on every conversion at both corners. The codes
differ by 1 LSB on 6 of the 32 conversions at tt and 8 at ss_cold, and the first
conversion after trim mode reads the same code on both (252 at tt, 253 at ss_cold). The
transistors read within 0.49 LSB (tt) and 0.65 LSB (ss_cold) of the tone at one instant
(-3.449 and -4.049 ns), the first conversion 0.35 and 0.14 LSB from it, and their SNDR
was 61.20 and 61.31 dB against the model's 61.08 and 60.99 dB. The run on 6497050, whose
logic marks the frame by conv_en_b, read the same codes.

Agreement beyond the six inputs
-------------------------------

The model was also run on the sixteen inputs of ``make sweep`` (2.5 LSB inside one of the
first five thresholds) with the DC figures that the converter bench fits at ss_cold with
nominal devices (array and switch decks on the same netlist, noise off), by a script that
called ``blocks::array``, ``blocks::switch`` and ``model_tester::convert`` as the converter
bench does. That script was never committed, so this comparison cannot be rerun as it
stands, and it belongs to the circuits of head 69778ca with the first switch. Against the
transistor codes of that sweep (verification notes, Sweep), 14 inputs read the same code and
two read one code higher on the model
(-253.5 and -240.5 LSB: 258 against 257 and 271 against 270). The transistors read a code
low on some negative inputs at ss_cold and ff_hot, which the model, with no charge
injection or kickback, does not follow.
