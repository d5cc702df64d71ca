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
  the input's share (1 − e^(−t/τ)) plus the old held value's share e^(−t/τ). The input is
  taken as held between the testbench's updates, and each stretch is stepped exactly.
  R_on is a quadratic in the input's distance from vcm.
- **DAC.** In hold each bottom-plate node that has moved from its level at the sampling
  edge moves its top plate by its own capacitance over the side's whole capacitance,
  Cp included. The logic's merged-capacitor switching is the RTL's own.
- **Comparator.** At each clk fall with conv_en_b low it decides the sign of
  v + offset(code) + n, with offset(code) = offset0 − Σ step_k·b_k. A set bit adds its up
  step to the trip point when trim_sign is 1 and takes its down step off when it is 0.
  n is Gaussian from a fixed seed.
- **Decision time.** A decision lands on comp t0 + τ_latch·ln(vdd/|v|) after the clk fall.
  One that lands after the clk rise reaches the logic a cycle late, and one that has not
  landed when the comparator resets (reset_ns after the rise) is lost, so comp keeps its
  old value.

The model leaves out kT/C noise (0.03 mV at Ct of 10 pF), charge injection, kickback,
DAC settling, reference droop and the comparator's memory.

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
     - AC deck on ``adc_core``: a probe current for the whole top plate, then the share of
       a vref swing on each node alone
   * - ``ron0_ohm``, ``ron1_ohm_per_v``, ``ron2_ohm_per_v2``
     - R_on about vcm
     - the bootstrapped switch tracking a 10 mV/ns ramp into a kit MIM, read at vcm and
       ±0.3 V and ±0.6 V from it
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
The AC deck, the switch deck and the noise deck take a few seconds each, and the trim
search and the tone take about 4 s in Icarus.

The converter bench fits the model's DC figures from its own netlist and process: the
residual offset that it ramped at the code found (the model then runs at code 0 with that
offset), and the array and switch from decks on the same cells. It converts the six DC
inputs on the model with noise off and prints the largest code difference as
``model_error_lsb``.

Agreement beyond the six inputs
-------------------------------

The model was also run on the sixteen inputs of ``make sweep`` (2.5 LSB inside one of the
first five thresholds) with the DC figures that the converter bench fits at ss_cold with
nominal devices (residual offset +0.637 mV, array and switch decks on the same netlist,
noise off), by a scratch script that calls ``blocks::array``, ``blocks::switch`` and
``model_tester::convert`` as the converter bench does. Against the transistor codes of the
sweep in the README, 14 inputs read the same code and two read one code higher on the model
(-253.5 and -240.5 LSB: 258 against 257 and 271 against 270). The transistors read a code
low on some negative inputs at ss_cold and ff_hot, which the model, with no charge
injection or kickback, does not follow.
