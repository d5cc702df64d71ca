Design review
=============

The findings of the design review of the plan and of the later reviews, each with the
test or run that covers it in this project and whether that test is in place.
"In place" means that the test or run exists and runs in CI or as a make target; its
latest result is in the README's results table or in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix in this project
     - Test or run, and its status
   * - R1
     - A trim search from the top bit stops on the last code before the trip point
       crosses zero, so up to a whole step of offset is left.
     - blocks offset_trimmed
     - After the search, the code found and the code beyond it are voted; the share of
       high decisions nearer one half wins (``trim/trim.tcl``). When both vote on the same
       side of one half, as a comparator with memory can make them, the pair walks one
       code at a time to the crossing.
     - In place: ``tests/trim_sim.test`` plants 0.9 of a measured step on the comparator
       bench; ``tests/trim_model.test`` holds the same case on a model, and a model with
       memory. offset_trimmed runs at every corner on 16 samples.
   * - R2
     - A trim code taken from the comparator deck does not fit the converter's
       comparator, since the kit draws mismatch per instance as the netlist expands.
     - blocks convert
     - Trim mode in the logic. The converter bench trims the converter in trim mode in its
       own ngspice process (``trim/converter_tester.tcl``), then measures its residual
       offset and trim step by slow ramps on data[0], and converts with the code found.
     - In place: the converter bench, with the project row converter_offset (±2 mV), and
       model_agreement, where the model runs with the residual offset that the same process
       ramped, at every corner on three mismatch samples in every CI run (README,
       Results).
   * - R3
     - A trim-range ramp that starts at the previous code's trip point can never show a
       lower trip point, so trim_monotonic cannot fail.
     - row cannot fail
     - Each window starts 0.5 mV below the trip point that the last rising step predicts and runs
       5 mV; a window that starts already tripped moves down 2 mV at a time, up to eight
       times, so a step back is measured as a negative step rather than lost.
     - In place: the [[fault]] ``trim_bit4_14_units`` (top bit with 14 units a side) must
       fail trim_monotonic of the comparator's configuration, which runs the same
       trim-range bench on the same extracted cells, in every signoff run.
   * - R4
     - The clock-boosted switch rides its gate at the input plus vdd, so the plan's rule of
       vdd across any two terminals could not be met as written.
     - rule cannot be met as written
     - Rule restated: \|Vgs\|, \|Vgd\| and \|Vds\| within vdd in every phase, gate to
       bulk above vdd only with the channel formed, every junction reverse-biased.
     - In place: ``make stress`` at ff_hot and ss_cold (see R11 and R12 below). It fails
       at present; listed in ``signoff/pending``.
   * - R5
     - decision_time measured from compclk left out the nor2 and the SR latch.
     - overstates the margin
     - The decision bench measures from clk at vdd/2 through the nor2 and the SR latch to
       comp at vdd/2, with a kit flip-flop's D pin and a wire estimate as load.
     - In place: decision_time at every corner.
   * - R6
     - Small units let the top-plate parasitic reach a gain error of 2 LSB.
     - blocks convert at ff_hot
     - 3 µm × 3 µm MIM units, one instance each (``spice/cdac.tcl``).
     - In place: convert at every corner; the converter bench prints Cp of each top plate
       in fF and in units, from an AC run on its own netlist.
   * - R7
     - The kit's mismatch shape factor makes a small input pair's offset sigma 6.6 to
       7.6 mV.
     - erodes margin
     - Input pair W 2.8 µm, L 0.5 µm.
     - In place: offset_untrimmed, sigma of 16 samples at each corner.
   * - R8
     - The code-error budget left out quantization.
     - budget did not close
     - Inputs at code centres: ±460.5, ±255.5, ±51.5 LSB.
     - In place: convert_typical and convert.
   * - R9
     - The fitting benches were not priced in CI time.
     - CI aim at risk
     - The converter takes its offset and step from its own trim run.
     - In place: ``.ci/run`` prints its wall time and each bench's single-thread minutes,
       and the README gives the last CI run's wall time (``doc/verification.md``, CI run,
       has each bench's minutes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix in this project
     - Test or run, and its status
   * - 1
     - Trim mode held sample high for the whole search, so the bootstrapped switch never
       recharged its boost capacitor and would drift off on a slow tester.
     - drifts on a slow tester
     - In trim mode the logic takes sample low in count 0 of every 16 cycles, with the
       comparator idle (conv_en_b high) in counts 0 and 1, and valid low there; the
       plates track again before the next counted decision. When trim mode ends, sample
       stays low for a conversion's 11 hold cycles before the first track.
     - In place: the Icarus bench of the logic checks the trim-mode pattern and the
       recharge frame after it; the converter bench's trim search runs through it.
   * - 2
     - The neighbour vote cannot rank two unanimous codes, so with a 3 mV step the code
       kept can leave more than 2 mV.
     - blocks offset_trimmed at a 3 mV step
     - Tie-break defined: equal distances get a second vote of 2N+1 decisions at both
       codes; a tie that remains keeps the code nearer the search's result. Design
       target for the largest step 1.9 mV at every corner, so either neighbour meets
       ±2 mV.
     - In place: the project row trim_step_target (trimrange.step_max_mv at most 1.9 mV at
       every corner) reads 1.50, 1.25 and 1.60 mV at tt, ss_cold and ff_hot with the
       native trim unit (``signoff sim``, extracted cells, nominal devices; Design
       failures, "Largest trim step over its design target at ff_hot").
       ``tests/trim_model.test`` holds a unanimous pair on a model with
       memory, which the procedure still gets wrong (a listed miss). The comparator's own
       memory, 0.7 mV from its SR latch load, is cut, and the project row
       comparator_memory holds it to ±0.25 mV on every sample at every corner.
   * - 3
     - The first trim-mode decision after a code change belongs to the old code.
     - trim a code off
     - Latency defined: a decision made in cycle n is shown on data[0] with valid in cycle
       n+1. The converter tester records the cycle of each code change and discards every
       decision made before it.
     - In place: the converter bench's residual offset is held to ±2 mV by the project row
       converter_offset.
   * - 4
     - The sampling switch exceeds its voltage rule when the input swings between
       samples; a stress run with one DC input cannot show it.
     - silicon reliability
     - The stress target alternates full-scale samples (±90 % and the full-scale pair)
       through the 200 Ω source at ff_hot and ss_cold, and fails on any broken rule or a
       sample that did not settle.
     - In place, failing: the redrawn switch (R20 and R31 below) meets the sampling
       device's gate to bulk, and the rule still breaks at edges by up to 0.12 V at both
       corners (listed in ``signoff/pending`` with the worst figures).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix in this project
     - Test or run, and its status
   * - R10
     - CI took 115 minutes on a clean clone against a limit of 120, most of it in ramp
       cycles that followed a trip, in trim-range windows that started a step early, in
       the converter's unused neighbour ramps and in trim tests run one after another.
     - no later work can land
     - Every ramp stops after the chunk of decisions that trips, fine ramps start within a
       millivolt of the coarse trip point, trim-range windows start 0.5 mV below the trip
       point that the last rising step predicts, the neighbour ramps are
       gone, the testers' largest time step is 1 ns (compared on mismatch samples in
       Design failures, "CI over its time"), and the trim tests run case by case beside
       the logic test and the stress target. vref_decap carries a 10 Ω damping resistor,
       which took the converter tester from about 3.4 to 2.45 s a cycle, and the sign-off
       runs start beside the tests, which run at the lowest priority.
     - In place: ``.ci/run`` prints its wall time and each bench's single-thread
       minutes; the README gives the last run's figures. ``make step-compare`` repeats
       the time-step comparison.
   * - R11
     - The switch's phases overlapped at both edges of sample, so MN5, MP4 and MN13 saw
       about 2.45 V and cb went to -0.47 V.
     - silicon reliability
     - The switch was redrawn by hand: the gate is pulled to cb by MNd when a kick
       through Ck lifts x, MN10 and the devices on the boosted gate sit in an isolated
       p-well that follows cb, and MP3, MP8 and MPx are thick oxide. At track start C1
       joins the gate before the bottom plate is released (Design failures, "Sampling
       instant that moved with the input").
     - In place, failing: ``make stress`` at ff_hot and ss_cold breaks the rule only at
       edges, at most 0.12 V over vdd and 0.11 V of forward bias after three recorded
       attempts, with MN10's gate to bulk met (Design failures, "Switch under the stress
       judge, attempts 2 and 3"); both corners are listed. ``make sampling`` (ss_cold)
       passes its half-LSB settling check.
   * - R12
     - The stress judge let a junction sit 0.1 V forward and did not judge gate to bulk,
       and a crash of the stress run counted as its listed miss.
     - gate eased; a check that cannot run passes
     - Forward bias is judged at 0 V and gate to bulk wherever the channel is not formed.
       The judge exits 2 when it cannot read its inputs, and ``make stress-check`` lets
       only a judged miss that ``signoff/pending`` lists stand.
     - In place: ``tests/stress_worst.test`` (a known answer on two devices and three
       rows, the worst row first and last, garbled and missing inputs) and ``make
       stress-check`` in ``make test``.
   * - R13
     - The DAC driver's pull-up had only vref of gate drive and 0.42 V of back bias at
       ss_cold, so a rising 128-unit half was 0.35 V short at the second evaluation edge
       and +240.5 LSB read 768. The logic's bridges used tt delays at every corner.
     - the converter fails at ss_cold
     - A pfet_01v8_lvt pull-up, L 0.35 µm and 3 µm a size step, with its n-well on vref.
       The bridges take each corner's Liberty figures from ``spice/logic_timing.lib``.
     - In place: the project row dac_settling (``benches/dac_settling.sp``, every group
       stepping with both sides switching, kit flip-flops driving the drivers) at tt,
       ss_cold and ff_hot, and the planted fault dac_pullup_vdd_well, which puts the
       first pull-up back. The converter bench prints settling_error_lsb, and
       ``make sweep`` converts inputs 2.5 LSB inside the thresholds of the first five
       decisions at ss_cold and ff_hot. Figures in the README.
   * - R14
     - The converter bench fed vref from an ideal source through 1.5 Ω, so the reference
       droop was never exercised.
     - reference budget untested
     - The converter bench and the settling deck feed vref through the board's path
       (``benches/reference_board.spice``: the buffer's 1.5 Ω, 100 nF of decoupling with
       its series resistance and inductance, and 2 nH of bond wire). vref_decap is
       25 pF, sized by the settling deck (100 pF rang with the bond wire), and 10 Ω in
       series with it damps the tank that it forms with the bond wire.
     - In place: the converter bench and the settling deck print vref_droop_mv, the
       largest difference of vref from its source at a clk fall. No row holds it.
   * - R15
     - The trim range at ss_cold had 2.65 mV of margin with a 2 fF estimate on each Di
       node, and a drawn route adds more.
     - blocks trim_range at ss_cold once extracted
     - The drawn cells are extracted, and each Di node carries about 21 fF of wiring. The
       trim unit is a native nfet_03v3_nvt of 0.42 µm by 0.5 µm, which gives 30.95 mV at
       ss_cold on the extracted cells (Design failures, "Trim range short on the
       extracted cells" and "Largest trim step over its design target at ff_hot").
     - In place: trim_range_up and trim_range_down on the extracted cells at every
       corner.
   * - R16
     - The offset budget's stage gains were not what the circuit does: dip is already
       near 0.4 V when dip_bar crosses vdd/2.
     - offset budget unverified
     - ``make offset-budget`` plants a known gate shift in one device of each stage's pair
       and reads the trip point by slow ramps; the comment beside M6 and M8 says where
       the inverter pair switches.
     - In place: ``make offset-budget``, recorded in ``doc/offset_budget.rst``.
   * - R17
     - Cp was printed but no row held it, and the top-plate route was estimated at
       0.02 fF a unit plus 5 fF.
     - gain error untested
     - ``spice/cdac.tcl`` takes the array's straps and spine from Magic's extraction of
       the drawn array (``layout/cdac_array.tcl``, 10.6 fF) and estimates the route on to
       the switch and comparator (4.65 fF). The project rows top_plate_parasitic_p and
       top_plate_parasitic_n hold Cp within 2 Cu at ff_hot from the converter bench's cp
       figures.
     - In place, met: 1.864 to 1.921 Cu at ff_hot over three samples (``signoff sim``,
       schematic with the extracted comparator); Design failures, "Top-plate parasitic
       over 2 Cu at ff_hot".
   * - R18
     - The residual offset is measured in trim mode with the plates on the source, never
       in conversion on floating plates.
     - difference never measured
     - A ramp of the first decision in conversion mode, for the datasheet.
     - In place: ``make conversion-offset`` trims the converter in trim mode, then ramps
       whole conversions read by their first decision. With nominal devices the two
       offsets agreed within one fine step (0.05 mV) at tt (-0.637 mV both) and at
       ss_cold (+0.637 mV both).
   * - R19
     - A runner that repeated the sign-off's corner handling, a deck that nothing called,
       a test runner that let a failure in one file pass behind a listed miss in another,
       and benches that retried a wider ramp after an ngspice error.
     - checks that can pass without running
     - ``benches/run_deck.tcl`` is removed and ``benches/blocks/sampling.sp`` runs only as
       ``make sampling``. ``tests/run.tcl`` counts failures file by file, fails on a
       skipped case or a missing result line, and fails when a listed miss passes. A
       wider ramp follows only a window that starts tripped or never trips.
     - In place: ``tests/runner.test`` on cases in ``tests/cases/runner``, and the
       offset-narrow cases of ``tests/measure.test``.

Review of the signed-off converter
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix in this project
     - Test or run, and its status
   * - R20
     - With its bulk on vss, the sampling device's gate passes through the band between
       vdd and the input plus a body-biased threshold with no channel at every edge with
       the input high (2.55 V gate to bulk at ff_hot, 2.58 V at ss_cold), and no order of
       the edges changes that.
     - oxide overstress at both corners
     - The sampling device and every nfet whose gate is the boosted gate stand in an
       isolated p-well over a deep n-well at vdd. A small boosted switch ties the well to
       the input level in track and an nfet ties it to vss in hold. The well's diodes are
       in the schematic with their areas.
     - In place, failing: ``make stress`` at ff_hot and ss_cold meets MN10's gate to bulk,
       and still breaks the rule at edges by up to 0.12 V over vdd and 0.12 V of forward
       bias after three recorded attempts (Design failures, "Redesigned switch under the
       stress judge" and "Switch under the stress judge, attempts 2 and 3"); both corners
       are listed in ``signoff/pending``. The well's diodes are not compared by LVS
       (a 'tool:' row in ``signoff/pending``); ``make layout`` checks the well node.
   * - R21
     - Cp read 1.863 to 1.921 Cu at ff_hot against 2 Cu, with 6.7 fF of it an estimate,
       and the sampling device was one 10 µm finger with 4.6 fF of drain on the top plate.
     - gain-error row on an estimate
     - The sampling device is drawn in fingers with the top plate on the inner strips, and
       the converter simulates the drawn switch extracted. The array and its route are
       drawn with the next piece of work.
     - In place: the drawn switch's out node carries 2.38 fF of extracted wiring
       (``doc/layout.md``), and the top_plate_parasitic rows read the extracted switch in
       every CI run (README, Results). The array's route is still an estimate.
   * - R22
     - Each Di node carries 21 fF of extracted wiring, and the decision time at ss_cold
       went from 1.80 ns on the schematic to 3.375 ns extracted, against the cycle
       budget's 3 ns, with no row holding the miss.
     - cycle margin lost, unlisted
     - Not built yet: the Di load cut and a project row on decision.t_decide_ns at 3 ns.
     - Not built yet, listed in ``signoff/pending``.
   * - R23
     - model_agreement cannot tell the fitted model from an ideal quantizer, since both
       read within one code of the transistors on inputs at code centres.
     - row cannot fail for a wrong model
     - Not built yet: inputs a quarter of an LSB inside a threshold, with the ideal
       quantizer's error printed beside the model's.
     - Not built yet, listed in ``signoff/pending``.
   * - R24
     - The model's SNDR is quantization plus the noise estimate, with no sampling step,
       kickback or moving sampling instant in it.
     - SNDR claims more than it holds
     - The held value is now the input at the sampling instant fitted against input from
       the switch's ramps (``blocks::sampling_instant``). The sampling step and kickback
       are not built yet.
     - In place, in part: the model bench fits t_s at five levels at every corner and
       sample, and sndr sees it (README, Results); ``make tone`` sets the transistors'
       codes against the model's (``doc/model.rst``). Step and kickback are listed in
       ``signoff/pending``.
   * - R25
     - The sign-off's models give the MIM unit 0.47 %·µm of mismatch, the kit's reference
       model 2.8 %·µm, which takes the model's SNDR to 58.30 to 59.82 dB.
     - datasheet rests on the smaller figure
     - Not built yet: SNDR with the array drawn at the reference figure.
     - Not built yet, listed in ``signoff/pending``.
   * - R26
     - The logic takes 142.2 of 188.4 µW, most of it in clock pins and the clock tree.
     - efficiency far from the field
     - Not built yet: clock gating per decision group and one result register.
     - Not built yet, listed in ``signoff/pending``.
   * - R27
     - The RTL reset test in Icarus takes ``if (comp)`` with comp unknown as false, so a
       register can stay known that silicon leaves unknown.
     - reset test optimistic
     - Not built yet: the reset test on the synthesised netlist with the kit's cell models.
     - Not built yet, listed in ``signoff/pending``.
   * - R28
     - The DAC lines' budget moved from 2 to 6 ns, and ``make crossings`` ran before the
       settling bench clocked its flip-flops late.
     - plan and crossings out of date
     - The cycle budget gives the lines 6 ns with the measurement behind it (Design
       failures, "DAC lines late at the slow corner").
     - In place: ``make crossings`` ran again on the drawn switch, with the settling
       bench's late lines and the switch's sampling bench, and its table names the run
       (``doc/verification.md``, Targets outside CI).
   * - R29
     - Every bench feeds vdd and vss as ideal sources, so supply and ground bounce are
       never exercised.
     - ground bounce untested
     - Not built yet: vdd and vss through bond wires with the macro's own decoupling.
     - Not built yet, listed in ``signoff/pending``.
   * - R30
     - The switch's schematic was typed by a general schematic writer, the documents
       carried a merge marker, a machine path, stale statuses and a 31 KB README, the
       cosim smoke run's status was ignored, CI did not check for g++, and a garbled seed
       became seed 1.
     - checks that pass without running
     - The switch is drawn in xschem, the README keeps what a user needs and the run
       narrative moved to ``doc/``, the smoke run's status is checked, ``.ci/run`` checks
       for g++, and a garbled SIGNOFF_SEED fails the model bench.
     - In place: reading; ``tests/model_tester.test`` fails the model bench on a garbled
       seed, and ``make logic-test`` fails on the smoke run's status or its error lines.
   * - R31
     - The switch's turn-off walked the boosted gate down over about 10 ns, so the
       sampling instant moved by 1.4 ns differentially at tt and about 10 ns at ss_cold,
       and a tone near Nyquist read 3.7 LSB (tt) and 16.8 LSB (ss_cold) from the tone at
       one instant.
     - the converter misses 56 dB near Nyquist
     - The turn-off is referred to the input: a kick from kd through Ck lifts x, MP8 lets
       go of the gate and MNd pulls it to cb, which sits at the input, with MNd and MN10
       in the well that follows cb. The instant moved by at most 10 ps over 0.3 to 1.5 V
       on the schematic. The model's held value is the input at t_s(vin).
     - In place: sampling_error (``signoff/bootstrap_switch.toml``) on the extracted switch
       at every corner (README, Results), and ``make tone`` for the first and the redrawn
       switch (``doc/model.rst``).

Review of the drawn switch
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - #
     - Failing case
     - Severity
     - Fix in this project
     - Test or run, and its status
   * - R32
     - x was only kicked through Ck at track start. Extracted at sf, -40 C, 1.62 V with
       low capacitors the gate was 0.58 V five ns after sample rose, and with Ck 17 %
       smaller it never turned on. At fs the operating point at power-up sat in a middle
       state (gate 0.89 V, x 0.61 V), since the follower MNs lifts x only to kd less a
       threshold.
     - a dead converter on one process skew
     - MNx, a thick nfet on sample, drives x to cb at track start while MN1 still holds cb
       at vss, so the gate turns on whatever the kick. MNg, a weak thick nfet on hold, ties
       the gate to cb through hold, so MPx and MP3 return x to ct from any state at
       power-up. The follower MNs is gone, and each size has its reason in the schematic.
     - In place: switch_startup (``benches/startup.sp``) at every corner and three
       mismatch samples on the extracted switch, with the planted fault
       switch_pulldown_on_sample (MNg's gate on sample) caught. ``make crossings`` runs the
       turn-on and sampling benches at sf and fs, -40 C, 1.62 V with low capacitors, also
       with Ck cut by 30 %: the switch turns on and meets sampling_error in every case, but
       the gate is not at the input plus 1 V within 5 ns at the top of the input range after
       three recorded attempts, listed in ``signoff/pending``.
   * - R33
     - The stress judge held the thick g5v0d10v5 devices to vdd, while gate minus x across
       the thin MN11 and MNd stayed above vdd for up to 24 ns of every sample at track
       start (x trailed cb through the weak MN11), listed among edge figures.
     - a judge of the wrong kind, a lasting thin-oxide overstress hidden
     - The judge holds the thin devices to the corner's vdd and the g5v0d10v5 devices to
       5.0 V across the gate oxide and 10.5 V from drain to source, keeps forward bias
       against 0 V, and prints how long each miss lasts within a sample. x is driven to cb
       at track start and MN11 is shorter (0.2 µm), so x trails cb by less.
     - In place, failing: ``make stress`` on 3ee2909 (schematic) puts MN11 and MNd over
       vdd for 2.4 ns at ss_cold (37.7 ns before) and 0.06 ns at ff_hot, MN1, MNw and MN25 up
       to 14 mV over for 1.4 to 5.4 ns at track start, and the phase logic's outputs settle
       back to vdd from a fraction of a millivolt above it for up to 303 ns. Both corners
       stay listed after three recorded attempts.
   * - R34
     - ``make stress-check`` passed any verdict of the rule while the corner's row was
       listed, so a listed miss could grow unseen, and the rows did not cite each attempt.
     - a listed miss that can grow unseen
     - Each listed figure and duration is a ceiling in ``signoff/stress_ceilings``, which
       ``make stress-check`` holds, and a ceiling with no miss under it fails too. Each
       attempt has its own note (Design failures, "Switch turn-on and stress, attempt 1"
       to "attempt 3"), and the three remedies that were never tried were run on netlist
       copies ("Structural remedies of the stress judge on netlist copies").
     - In place: ``tests/stress_ceiling.test`` with a record above and one below its
       ceiling; a copy with MN11 twice as long failed ``make stress-check`` (2176 mV
       against a ceiling of 2081 mV, ceilings of 326155b).
   * - R35
     - The switch's LVS stayed open although the kit's xschem practice (lvs_ignore) closes
       it, a floating deep n-well passed the stand-in check, and the well's junctions were
       counted twice (diodes typed at sizes other than the drawn ones, and Magic's
       junction capacitance beside them).
     - a well that floats unseen, a row that need not be open
     - Dpw and Dps carry lvs_ignore=open, and ``make netlists`` writes an LVS netlist
       without them, which ``signoff/bootstrap_switch.toml`` takes as the switch's
       schematic. ``make layout`` reads Magic's extraction, stops unless the deep n-well's
       node is vdd and both wells match their drawn areas, sizes and connects the diodes
       from it, and takes Magic's junction term off so that each junction counts once.
     - In place: ``signoff run signoff/bootstrap_switch.toml`` with lvs passing, and
       its fault switch_deep_well_tap_deleted caught by ``make layout``
       (``tests/switch_extraction.test`` covers the reader). The switch's own sampling row
       simulates Magic's extraction, in which both junctions are capacitance, because the
       sign-off matches an extracted netlist against the LVS netlist; the converter's
       configuration simulates the diodes (Design failures, "LVS netlist that the switch's
       extraction must also match").
   * - R36
     - The model's sampling instant was measured into a bare MIM, while in the converter
       each DAC driver's resistance carries the array's charging current in track, which
       moves the held value by about 0.5 ns at tt. This was the whole of the model's 2 to
       3 LSB disagreement with the transistors on a tone.
     - the model cannot be compared with the transistors on a moving input
     - ``blocks::sampling_instant`` drives both switches into their own arrays with their
       17 DAC drivers at the starting state, the reference through its bond wire and the
       comparator's input gate on each top plate, and reads one track from the operating point. The
       model opens each side at that side's instant plus its own lag in track, and
       ``benches/sampling.tcl`` takes its instant from the same deck.
     - In place: ``make tone`` on the switch of 5e44e29 (f194488) read the model within
       1 LSB of the transistors at tt and ss_cold. On the current switch (55ec4bd) the
       first conversion after trim mode read 2 LSB apart at ss_cold. With the logic's
       recharge frame after trim mode (e9b7fbc) every conversion at both corners is
       within 1 LSB (``doc/model.rst``; Design failures, "First conversion after trim
       mode").
   * - R37
     - model_agreement sits at its limit on one capacitance's last fifth of a unit, and
       the hold step is not in the model.
     - an agreement row that an ideal quantizer could meet
     - The step and kickback in the model and a row that the ideal quantizer fails, with
       the drawn array.
     - Not built yet, listed in ``signoff/pending`` (review.R23, review.R24).
   * - R38
     - Figures were credited to runs that did not make them (the sweep, the model's
       figures, the datasheet's curves and conversion offset), two rows read the drawn
       comparator while labelled transistors, the noise row did not say that it is an
       estimate, the README's set-up sentence was not true, and the top plate's AC deck
       existed twice.
     - figures that cannot be traced
     - The sweep, the model figures and the model's sweep comparison name their head and
       switch; trim_step_target and comparator_memory say extracted; the rows table labels
       the noise row a .noise estimate; ``make setup`` installs the packages for the
       README's two commands; the README maps each block to its benches and rows; one AC
       deck (``blocks::array_deck``) serves the converter and the model; one procedure
       (``drc_clean``) runs Magic's DRC for every layout script.
     - Reading: the datasheet's curves and conversion offset were made again on the current
       circuit (``make plots``, ``make conversion-offset``, see the datasheet).
   * - R39
     - Each switch's instant is set by its own kd, Ck, x and MNd path, so the two sides'
       instants differ by whatever separates their sample edges and routes, and the model
       used one switch for both sides.
     - a top-level skew that nothing measures
     - The model takes each side's instant from its own switch and load. The matched
       sample tree and identical output routes belong to the macro's top level, which is
       not drawn yet.
     - Partly in place: the model's instants per side (``tests/model_fit.test``). The
       sample tree is listed in ``signoff/pending`` as not built.
   * - R40
     - MN10's 10 µm had no reason beside it, the schematic kept MN1 on through the join at
       track start against the plan's order, and after the sampling edge the gate follows
       cb down for about 80 ns and moves the held value during the first decisions.
     - sizes without reasons, a plan out of date
     - The schematic gives MN10's width (about 94 Ω against the 150 Ω budget, with more
       charge injection and top-plate diffusion that the sampling and Cp rows hold) and
       why MN1 holds cb through the join (MNx needs cb held to take x down, and a floating
       cb would be pulled below vss). The sampling bench prints the held value's move from
       2 ns after the edge to the first decision.
     - In place: the sampling bench prints the move from 2 ns after the edge to the first
       decision and on to 150 ns: at 1.5 V -0.151 and -0.225 mV at tt, -0.009 and
       -0.219 mV at ss_cold, extracted (``doc/model.rst``).
