Design failures
===============

Each failure met while building the converter, with its cause and its fix. Runs are named
as the make target or ``signoff sim`` command that showed them.

vlnggen output wider than 32 bits
---------------------------------
*Seen:* the d_cosim library of the logic put wrong DAC bits on the netlist's nodes.
*Cause:* the shim that ``ngspice vlnggen`` writes tests each output bit with an int
shift, so bits of a port past 32 read wrong.
*Fix:* ``rtl/sar_cosim.sv`` splits the outputs into three vectors of 13, 17 and 17 bits.

vlnggen names the library of a .sv source ``.so``
-------------------------------------------------
*Seen:* ``make logic`` found no ``sar_cosim.so``.
*Cause:* vlnggen names the library after its first source and takes off only a ``.v``
suffix, so ``sar_cosim.sv`` leaves a file called ``.so``.
*Fix:* the Makefile renames it to ``build/sar_cosim.so`` and fails if it is missing.

A second transient in one d_cosim process reads stale outputs
-------------------------------------------------------------
*Seen:* in the first converter tester, a new ``tran`` after a finished one started from
the logic's old state.
*Cause:* the Verilated model keeps its state across analyses in one ngspice process.
*Fix:* the converter tester runs one transient for the whole bench and moves through it
with ``stop when``, ``alter`` and ``resume`` (``trim/converter_tester.tcl``).

Unknown-output check in the logic bench
---------------------------------------
*Seen:* the first form of the check on unknown outputs in the first logic bench
(``tests/logic/sar_logic_tb.sv``, since replaced by the bench around the model) gave
failures that did not match the outputs that the bench printed.
*Cause:* the first form relied on ``$isunknown``, which did not give the expected answer
under this Icarus version.
*Fix:* that bench reduced all outputs with XOR and compared the result with ``1'bx`` using
``===``. The reset test that replaced it counts unknown bits with ``$countbits``, and
the logic bench compares every output with ``!==``, which an unknown bit fails.

Fine offset ramps lost after a noisy coarse ramp
------------------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml trim --corner tt``, sample 5: "the rising window
starts already tripped".
*Cause:* with 0.45 mV rms input noise on every vote, the 1 mV coarse ramp can trip a
millivolt or more late, and the ±1.5 mV fine window then starts above the trip point.
*Fix:* a fine window that starts already tripped, or never trips, moves by its half width,
up to three times, and the falling window is centred on the rising one's trip point
(``measure::fine_ramp``, with tests that move the coarse trip 2.5 mV either way).

Trim search a code short on a comparator with memory
----------------------------------------------------
*Seen:* the same run, sample 5: the neighbour vote read codes 1 and 2 at 100 % and 96 %
high, so the crossing lay beyond both.
*Cause:* the comparator's trip point depends on its last decisions (0.7 mV of hysteresis
at tt by the fine ramps). After a run of low decisions a code just past the crossing votes
low, and the binary search stops a code short.
*Fix:* the neighbour vote walks the pair one code at a time towards the crossing while
both codes vote on the same side of one half. A unanimous pair whose tie re-vote is read
after low decisions can still keep the farther code; that case stays a listed miss in
``tests/trim_model.test``. The memory itself is cut: see the next note.

Comparator memory from the SR latch's load
------------------------------------------
*Seen:* fine ramps on the comparator bench at tt, mismatch off: the rising trip point lay
0.675 mV above the falling one, with the noise of the ramps off.
*Cause:* the latch nodes drove the two nand2 inputs of the SR latch directly. A nand2 input
loads its node with its Miller charge only when the nand's output is about to flip, and
which side flips depends on what the SR latch holds, so the node that would change the last
decision was the slower one. With the SR latch replaced by two plain inverters the same
ramps gave -0.025 mV.
*Fix:* two inverters a side inside the comparator between the latch nodes and its outputs,
so that each latch node sees one inverter input whatever the SR latch holds. The same ramps
then gave -0.025 mV, and decision_time moved from 1.268 to 1.281 ns at tt. The project row
comparator_memory holds the trim bench's rising-less-falling trip point to ±0.25 mV on
every sample at every corner.

Reference voltage read from a vector that was not saved
-------------------------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml converter --corner tt``: "no value for
v(vref_pin)[0]".
*Cause:* the tester saves only the vectors that it names, and the reference pin was not
among them.
*Fix:* the pin is saved and its mean over the conversions is taken by ``meas``.

Trim-range window lost on a step back
-------------------------------------
*Seen:* by reading ``benches/trimrange.tcl`` before the planted fault of a 14-unit top bit
was run: the window of code 16 would start tripped and the bench would stop with no
figure, which the sign-off counts as a crash, not a catch.
*Cause:* a step back of more than 1 mV put the whole window above the trip point.
*Fix:* such a window moves down by its width, up to three times, so the negative step is
measured and printed.

Bootstrapped switch over its voltage rule
-----------------------------------------
*Seen:* ``make stress`` (ff_hot, alternating full-scale samples): Vgs of MN5 2.45 V, Vgd
of MP4 2.44 V and Vds of MN13 2.45 V against vdd 1.98 V, and the boost capacitor's bottom
plate 0.47 V below ground.
*Cause:* at the start of track, MN5 pulls x low as soon as sample rises, so MP8 joins C1
to the gate while MN13 still holds the gate low through na; C1's top plate is drained and
its bottom plate is pushed below ground. At the end of track na falls while the gate
still sits at the input plus vdd.
*Fix:* not done yet. Three attempts, each run with ``make stress``, none kept:

1. MN5 and MP4 gated by na, two inverters after sample: worst Vgs 2.13 V (MN10), Vgd
   2.08 V (MP4), Vds 2.34 V (MN13), a junction forward by 0.20 V (MP8).
2. The same with MN9 at W 0.42 µm, L 8 µm and MP3 at W 0.5 µm, L 0.5 µm, to slow the
   bottom plate and cut MP3's crowbar: Vgs 2.44 V (MN5), a junction forward by 0.51 V
   (MP3), worse.
3. Attempt 1 with MN7 at W 0.42 µm, L 1 µm, so that na falls after the gate has followed
   C1 down to vdd: Vgs 2.36 V (MN11), Vds 2.15 V (MP4), a junction forward by 0.63 V
   (MP3), worse.

The switch stays as first drawn, and the case is listed in ``signoff/pending`` with its
worst figures. A fix needs the phases of the switch reordered as a whole (bottom plate
released, gate joined to C1 and gate pulled down, each after the one before has
finished), not device sizes.

Trip points that moved with the simulator's time steps
-------------------------------------------------------
*Seen:* ``signoff run``, the trim bench at ss_cold: the rising fine ramp tripped up to
2.1 mV below the falling one at the code found (sample 9: -2.075 mV), on 15 of 16 samples
by more than 0.1 mV, while tt and ff_hot stayed within one 0.05 mV step. Node voltages at
the start of an evaluation after a high and after a low decision agreed within 0.3 mV, so
no node of the circuit held the last decision.
*Cause:* the testers ran at reltol=1e-4 with 0.2 ns steps. The time steps that one
decision leaves behind set the error of the next, so the trip point followed the last
decisions. The same ramps at ss_cold sample 9, code 5 gave (trip point, rising less
falling): reltol=1e-4, -0.84 and -2.075 mV; 1e-4 with 0.05 ns steps, -0.81 and -0.025 mV;
1e-5, -0.59 and +0.025 mV; 1e-5 with 0.05 ns steps, -0.61 and -0.025 mV; 1e-6, -0.61 and
-0.025 mV.
*Fix:* both testers and the decision bench run at reltol=1e-5, which took 12 % more time
on these ramps. The project row comparator_memory, which holds the rising-less-falling
figure to ±0.25 mV, also guards this accuracy.

Bench minutes stretched by a link
---------------------------------
*Seen:* CI on a clean clone printed 98.5 minutes for the converter bench, whose ten runs
each lasted 15 to 22 minutes by their files' times.
*Cause:* ``.ci/bench_minutes.tcl`` took the time of every entry in a run folder, and the
converter tester's folder holds a link to the logic's library, whose time is the build's.
*Fix:* links are skipped. On the same folders it then printed 38.0 minutes, longest run
22.4.

CI over its time
----------------
CI took 115 minutes on a clean clone, against a hard limit of 120 and an aim of 30. The
comparator tester cost 0.45 to 0.52 s a clock cycle and the converter tester 1.25 s, and
most cycles carried no information: every ramp ran its whole window after it had tripped,
trim-range windows started 1 mV below the last code's trip point although the next one
lies a step above it, and the converter ramped a neighbour code that no row used.

We now stop every ramp (coarse, rising and falling) after the chunk of decisions that
trips, start each trim-range window 1 mV below the trip point that the last step predicts
(2 mV lower each time one starts tripped), drop the converter's neighbour-code ramps, run
the trim tests case by case beside the logic test and the stress target, and put the
longest benches first. At ss_cold a trim-range run took 995 decisions in place of about
1,950. Samples, corners, ramp slopes, votes and reltol=1e-5 are unchanged.

The comparator tester's largest time step went from 0.2 ns to 1 ns after this comparison
on mismatch samples (``make step-compare``, the comparator tester on the schematic, seeds 1 and 2,
offset ramps at codes 0, 15 and 16 and a trim-range window at code 17):

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - Trip points that moved (of 3)
     - Window at code 17
     - Cost a cycle, 0.2 ns to 1 ns
   * - tt, 1
     - code 16 by 0.025 mV
     - 21.838 and 21.913 mV, started 0.025 mV apart
     - 0.482 to 0.377 s
   * - ss_cold, 1
     - none
     - equal
     - 0.442 to 0.342 s
   * - ss_cold, 2
     - none
     - equal
     - 0.656 to 0.537 s
   * - ff_hot, 1
     - code 0 by 0.025 mV
     - equal
     - 0.430 to 0.316 s
   * - ff_hot, 2
     - none
     - equal
     - 0.512 to 0.401 s

No trip point moved by more than half a fine step, and the one window that differs
started 0.025 mV apart and ended within one of its 0.1 mV steps. The seconds were taken
on a loaded machine and compare only within a row. The converter tester took the same
step after a converter bench at ss_cold with nominal devices (``signoff sim`` at both
steps) gave the same trim code, residual offset (0.238 mV), six codes and power at both,
in 627 s in place of 716 s.

CI over its time again once the converter grew
----------------------------------------------
*Seen:* the CI run on a clean clone of the merged design (``.ci/run``) spent 266
single-thread minutes in the converter bench's ten runs, 19 to 29 minutes each, against
about 7 before. The trim bench's 48 runs took 138 minutes and trimrange 21. The sign-off
started the converter's runs after the trim bench's 48, although the converter is listed
first in ``signoff/demitra.toml``, so they ran on past every other bench.
*Cause:* measured on 32 cycles of the converter tester at tt (the CI run's netlist, nominal
devices, ``rusage``), in conversion mode unless said:

.. list-table::
   :header-rows: 1

   * - Deck
     - Accepted time points
     - Newton iterations
   * - as in the CI run
     - 29,958
     - 111,221
   * - vref from an ideal source through 0.1 ohm
     - 13,348
     - 59,058
   * - board path kept, 10 ohm in series with vref_decap
     - 16,746
     - 70,401
   * - the same, trim mode
     - 15,076
     - 67,999

The board's 2.5 nH and the 25 pF of vref_decap formed a tank with about 0.12 ohm in
series, because the kit's quasi-static MOS model gives the capacitor no channel
resistance. It rang at about 640 MHz with 0.15 mV on vref even in trim mode, where no DAC
group switches, and the time step followed the ring through most of every cycle. The rest
of the cost is the d_cosim logic: ngspice lowers trtol from 7 to 1 once XSPICE devices are
in the circuit, so the converter tester takes about 470 time points a cycle where the
comparator tester takes 213. We keep that setting. The grouped CDAC (one instance per
bottom-plate node) saved 10 to 19 % in load time, but the architecture asks for one
instance per unit, so it was not adopted.

The converter runs also came close to the sign-off's 30-minute limit on a run. The CI run
of 6416a75 failed after 96 minutes, and the part of its output that we have shows the
longest converter run at 29.8 minutes, so a time-out is the likely cause. A rerun of the
same head here passed every test and the comparator's sign-off, and was stopped while its
converter runs shared the machine with other work.

*Fix:* a 10 ohm poly resistor (res_generic_po, 5 um by 1 um) in series with the capacitor
inside vref_decap, which damps the tank to about half of critical. The dac_settling deck
then gave 0.0057 LSB at ss_cold and 0.0016 LSB at ff_hot (0.0035 and 0.0045 before). One
converter run at tt (``signoff sim``, nominal devices) took 22.8 minutes for 557 cycles on
a machine with 11 runs on 8 cores, 2.45 s a cycle against 3.4 s in the CI run, and
converted the six inputs as before (code error 2 LSB, 46.31 uW). The converter's time
limit is now 45 minutes a run, and the sign-off runs start beside the tests.

The CI run on a clean clone of 7f9d75d (with the drawn array and the native trim unit as
well) took 61 min 31 s. The converter's ten runs took 15 to 20 minutes each, 168.8
single-thread minutes against 291 before, and all rows 373 against a budget of about 300.
CI is still over its 50 minutes, for two reasons that remain. The sign-off starts the runs
in the order of the rows, so the converter's runs wait for the trim bench's 48 and the
last two wait for free cores, and its faults run after every row. And ngspice's own trtol
of 1 for XSPICE devices keeps about 470 time points a cycle in the converter tester;
``option xtrtol=7`` cut them by 40 % in a 32-cycle deck, but it loosens the time-step
tolerance, so it was not adopted.

The ramps then lost the cycles that carried no information. Each coarse ramp gives its
trip point as the middle of a 1 mV step, so the rising fine ramp now starts 0.75 mV below
it (5 to 25 low decisions before the trip) and the falling one 0.5 mV above the rising
one's trip point, where both started 1.5 mV away. The coarse ramp of a trimmed part starts
at 4 mV in place of 10 (a trimmed part sits within one trim step), trim-range windows start
0.5 mV below the predicted trip point with chunks of three decisions, and the coarse ramp
at code -31 starts at -60 mV. Runs of ``signoff sim`` at tt on the same netlists as the
CI run of 7f9d75d printed the same figures to the last digit: the trim bench on samples 1
and 2 (trim codes, both offsets, both hysteresis figures), trimrange with nominal devices
(every code's trip point) and the converter with nominal devices (trim code, residual
offset, the six codes, power). The trim bench took 292 and 307 cycles where it took 372
and 387, trimrange 498 where it took 1,002, and the converter 504 where it took 568. The
procedure tests and the stress target now run at the lowest priority beside the sign-off,
so that they fill the cores left idle while the converter's last two runs finish.
The CI run on a clean clone of 83c8192 then took 44 min 28 s, with 263 single-thread
minutes in the rows, and printed the same figure in every row as the run of 7f9d75d.
With the model, the logic bench and the flow added, the CI run on a clean clone of
c0280c4 took 45 min 57 s and 264 single-thread minutes in the rows; their runs took the
cores that the converter's last two runs leave idle.

Trim range short once Di is routed
----------------------------------
The trim range at ss_cold was 27.65 mV with a 2 fF estimate on each Di node, but a route
past 31 trim units and ten enable lines is nearer 6 fF. With 6 fF and the 0.42 µm unit the
trim-range bench read 23.45 mV up and 23.70 mV down at ss_cold, under the 25 mV row.

The unit was made 0.55 µm wide against a 6 fF estimate, before the cells were drawn
(the drawn cells replaced both, see "Trim range short on the extracted cells"). The
trim-range bench then read
28.25 and 28.70 mV at ss_cold, and a largest step of 2.30 mV at ff_hot (schematic, nominal
devices, runs of ``benches/trimrange.tcl`` on netlists with these two changes).

Stress target that passed what it could not judge
-------------------------------------------------
*Seen:* by reading the stress target and its judge: a junction could sit 0.1 V forward and
pass, gate to bulk was printed but never judged, and ``make test`` took any failure of
``make stress`` as its listed miss, an ngspice crash included.
*Cause:* the judge and the target had one exit status for a broken rule and for a run
that could not be read.
*Fix:* the judge (``benches/blocks/stress_worst.tcl``) exits 1 on a miss of the rule and 2
when it cannot read its waves or netlist. Every corner of ``make stress`` leaves a verdict
(pass, rule or fail), and ``make stress-check``, which ``make test`` runs, lets only a
judged miss that ``signoff/pending`` lists stand. Forward bias is judged at 0 V, and gate
to bulk is judged wherever the gate is not 1.1 V beyond the nearer of drain and source.
The judge's cases are in ``tests/stress_worst.test``. ``make stress-check`` itself was run
with a stand-in ngspice on PATH that exits 1, and with one that writes a garbled wave
file: both corners reported that they could not run, and ``make stress-check`` failed with
both rows listed.

Delay stages of long devices kicked their own outputs
-----------------------------------------------------
*Seen:* ``make stress``, the first phase chain, whose delays were inverters with L 1 µm:
s1b went to -0.63 V and to 0.53 V above vdd at ff_hot.
*Cause:* a fast input edge dumps the channel charge of a long device into its output, and
the next stage's small gate was the only load.
*Fix:* the delays are weak minimum-length inverters into MIM capacitors (cd1, cd2).

Bottom plate below ground while C1 joins the gate
-------------------------------------------------
*Seen:* ``make stress`` with MN1 off before MN5 joins C1 to the gate, the order of the
plan: cb went to -0.43 V at ff_hot and -0.47 V at ss_cold, and ct 0.5 V below vdd.
*Cause:* with cb floating, the charge that C1 gives the gate (about 50 fF) takes cb down
with ct until MN9 turns on, and cb has only some 10 fF of its own.
*Fix:* MN1 holds cb until sd2, after the join, and MN5 is weak so that the join is spread
over a few hundred picoseconds. At the start of track the order is now: the bottom plate's
weak pull-down (MN6) and the gate pull-down let go, C1 joins the gate, then MN1 lets go.
This departs from the plan, which releases the bottom plate before the join.

Gate left above ct at the end of track
--------------------------------------
*Seen:* ``make stress``, MN1 W 2 µm taking cb down as sample fell, MP8 W 4 µm: the gate
lagged ct by up to 0.37 V at ff_hot, and MN9 and MN11 saw up to 2.45 V from gate to
source.
*Cause:* MP8 could not carry the gate's charge as fast as cb fell.
*Fix:* MN6 (W 0.42 µm, L 1 µm) walks cb down first, and the gate follows ct within 0.1 V.
MN1 pins cb at vss once early trips on the s1b ramp, and sd lifts x only after that.

Bootstrapped switch with ordered phases
---------------------------------------
*Seen:* ``make stress`` at ff_hot and ss_cold after the edges were ordered (the phase
chain in ``cells/bootstrap_switch.tcl``, MN13, MP3 and MP8 thick oxide, MP8 W 8 µm):
the worst excesses over the rule fell from about 0.5 V to about 0.1 V, but the rule still
breaks. Figures below are worst \|Vgs\|, \|Vgd\| and \|Vds\|, gate to bulk with no channel, and
junction forward bias, in volts, against vdd 1.98 V (ff_hot) and 1.62 V (ss_cold).

.. list-table::
   :header-rows: 1

   * - Run
     - ff_hot
     - ss_cold
   * - First ordered cut
     - 2.07, 2.10, 2.09, 2.56, 0.14
     - 1.74, 1.74, 1.74, 2.54, 0.12
   * - Attempt 1
     - 2.07, 2.06, 2.13, 2.55, 0.15
     - 1.74, 1.74, 1.75, 2.51, 0.13
   * - Attempt 2
     - 2.05, 2.15, 2.14, 2.57, 0.17
     - 1.74, 1.74, 1.74, 2.57, 0.12
   * - Attempt 3, kept
     - 2.04, 2.09, 2.08, 2.55, 0.12
     - 1.69, 1.69, 1.69, 2.58, 0.12

1. MN1 held through the join, with MN5 at W 0.42 µm, L 1 µm and MN1 at W 2 µm. With hold
   as an inverter of early, MN1 let go before the join ended and cb went to -0.42 V at
   ff_hot. A longer early pull-up (L 2 µm) made early itself kick 0.2 V past the rails.
   hold as the nand of early and sd2 gave the row above.
2. x lifted more slowly (MP4 L 0.5 µm), MN11 at L 8 µm, and longer delays (cd1 290 fF,
   cd2 390 fF), so that MP8 returns most of the charge that x couples into the gate. The
   gate then sat 0.1 V above ct instead of 0.15 V, but the gate's rise behind MN13 at the
   start of track kicked x to 2.15 V.
3. Capacitors on s1 and on the stack nodes of the nor and the nand, MP13 at W 0.42 µm
   and MP4 at L 0.3 µm. A 50 fF capacitor on x was tried in the same attempt and dropped,
   since it let the gate lag ct by 0.32 V at ss_cold; MP13 at L 1 µm let na rise 0.2 V
   above vdd and was dropped as well.

What is left:

- Gate to bulk of MN10 with no channel (2.55 and 2.58 V) is out of reach for this form.
  At every edge with the input above vdd less a threshold, the gate passes between vdd
  and the input plus a threshold, where the channel is gone and the bulk sits on vss, so
  no ordering of the edges avoids it. The figure is about the top input plus the judge's
  1.1 V. Meeting the rule needs MN10 in an isolated p-well whose bulk follows the input,
  which changes the architecture.
- Every remaining excess of \|Vgs\|, \|Vgd\| or \|Vds\| is below 0.12 V. Those of the phase
  chain come from its own edges, whose coupling carries a node past its rail, and those of
  x and the gate from coupling through MP8. Any CMOS edge does this, so judged at 0 V of
  forward bias the rule cannot be met by this form either.
- ct sits up to 0.12 V below vdd once cb is at vss, because C1 arrives short of vdd, and
  MP3's source junction is then forward.

Tracking still settles: every sample of the stress deck ends within 0.01 mV at both
corners. ``make sampling`` (ss_cold, schematic) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - First switch
     - Ordered switch
   * - On-resistance along a 3 mV/ns ramp, 0.3 to 1.5 V
     - 68 to 83 Ω
     - 98 to 115 Ω
   * - Full-scale step within half an LSB, rising and falling
     - 36 and 54 ns
     - 54 and 65 ns
   * - Top-plate step at the sampling edge, high and low input
     - -1.21 and -1.07 mV
     - -0.91 and -1.20 mV

The first switch's column comes from the deck and ss_cold header of ``make sampling``, run
in ngspice on that switch's netlist. Both settle to 0 mV by the end of the 156 ns of
tracking. Most of the rise in on-resistance is series resistance: MN10 now carries its source and drain squares (nrd and
nrs of 0.029, as every generated cell does), which the kit turns into about 26 Ω. With
them at 0 the same deck gives 71 to 88 Ω. The rest comes from 40 mV less gate
overdrive, 8 mV of which is cb lagging a rising input through the long MN9. The case is
listed in ``signoff/pending`` as stress:ff_hot:switch_rule and stress:ss_cold:switch_rule.

The converter still converts with the ordered switch: ``signoff sim signoff/demitra.toml
converter --corner tt --samples 0`` (schematic, nominal devices) found trim code 0 and
gave codes 973, 50, 767, 255, 563 and 460 against the ideal 972, 51, 767, 256, 563 and 460,
a code error of 1 LSB. Its analog power rose from 32.30 to 43.34 µW. The part drawn from
vdd, which feeds the comparator, the switches and the drivers, rose from 6.33 to 17.36 µW,
so the switches now take most of the 15 µW that the power budget gives them and the
drivers' own supply. Charging the delay capacitors alone (about 0.7 pF a switch
at 1.8 V and 2 MS/s) accounts for about 9 µW of the rise by estimate, so smaller delays
are the first place to look.

Sampling instant that moved with the input
------------------------------------------
*Seen:* the ordered switch opened at 183.5, 177.6 and 173.2 ns for inputs of 0.43, 0.9
and 1.37 V with sample falling at 176 ns (Demitra design review, R31), and a tone near
Nyquist through the transistor converter read errors of 3.7 LSB at tt and 16.8 LSB at
ss_cold.
*Cause:* the weak MN6 walked the boost capacitor's bottom plate down, and the gate
followed ct through MP8 before MN7 pulled it to vss. The time for the gate to fall from
the input plus vdd to the input plus a threshold grew with the input.
*Fix:* the switch was redrawn by hand (``cells/bootstrap_switch.sch``). A kick of about
0.9 vdd through Ck lifts x from cb, so MP8 lets go of the gate and MNd pulls it to cb,
which sits at the input. The gate's swing and MNd's drive are both referred to the input,
and MN10, MN9, MN11, MNd and MNws sit in an isolated p-well that follows cb in track, so
no threshold moves with the body bias. Ccb (1 pF) takes the gate's charge, and hold
(kd delayed by about 0.3 ns in Cd) pulls cb to vss only after the gate is down. A scratch
deck with five switches at DC inputs of 0.3 to 1.5 V, each into 10 pF, timed the gate
through the input plus 0.6 V from sample's fall: 164.2 to 165.2 ps at ff_hot, 195.7 to
196.8 ps at tt and 277.3 to 279.6 ps at ss_cold (schematic, nominal devices).

The sampling bench (``benches/sampling.tcl``), run by ``signoff sim
signoff/bootstrap_switch.toml sampling --schematic --samples 0`` at the three corners,
gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tone_error_lsb, -1 dBFS at 875 kHz, 16 samples
     - 0.341
     - 0.358
     - 0.337
   * - Sampling instant from sample's fall, 0.3 to 1.5 V, ns
     - -2.960 to -2.967
     - -3.252 to -3.262
     - -2.620 to -2.624
   * - Step that the opening switch leaves, 0.3 to 1.5 V, mV
     - -1.59 to -2.23
     - -1.22 to -1.82
     - -2.06 to -2.73

The instant counts the top plate's lag in track (about 3 ns), so it is negative, and it
moves by 10 ps at most over the input range. ``make sampling`` (ss_cold, schematic)
gives an on-resistance of 94.2 to 94.3 Ω from 0.3 to 1.5 V, flat since the well follows
the input, full-scale steps within half an LSB after 43.7 ns rising and 36.3 ns falling,
and top-plate steps of -1.56 and -1.03 mV at the sampling edge. ``signoff sim
signoff/demitra.toml converter --corner tt --samples 0`` (schematic, nominal devices)
found trim code 0 and read the six codes 972, 51, 767, 256, 563 and 460, each the ideal
one, with 36.1 µW of analog power against 43.34 µW for the ordered switch.

Bottom plate stalled with the bulks on cb
-----------------------------------------
*Seen:* the design review's scratch copy of the ordered switch, with the bulks of MN5,
MN9, MN10 and MN11 tied to cb, left cb at 0.57 V under a 1.44 V input, and tracking
failed. A copy of the new switch with the well's devices and MN1 on a bulk at cb left cb
at 0.87 V at tt and 0.94 V at ss_cold under the same input, with the input pulled 18 mV
below its source (``make stress`` deck on that netlist).
*Cause:* a bulk at cb faces every source and drain of its devices. MN1's source sits at
vss, so once cb rose one junction drop above vss that junction carried MN9's whole
current and cb went no higher.
*Fix:* the well holds only devices whose terminals all stay at or above cb in track (MN9,
MN10, MN11, MNd, MNws). The pull-downs to vss, MN1 and MNw, stand in the substrate, and
the well is a node of its own, tied to cb by MNws in track and to vss by MNw in hold.

Well diodes that stopped every transient
----------------------------------------
*Seen:* with the kit's pw2dn and ps2dn diodes in the schematic, ``make stress`` stopped
at both corners with a time step too small, and a lone pw2dn diode of 60 µm² fed
through 20 kΩ stopped the same way at every corner.
*Cause:* the kit gives the diodes a series resistance of 900e-12, scaled by an area that
ngspice reads in square microns, which leaves about 1.5e-11 Ω between the cathode and
an internal node. A node that stiff beside a voltage source stops the solver. With
``altermod`` setting the resistance to zero the lone diode ran.
*Fix:* every deck that simulates the switch in a transient sets the two diodes' series
resistance to zero (``spice/well_diodes.tcl`` writes the lines for a netlist and its
instance paths, and the plain decks carry them). The junction capacitance is unchanged.

Gate latch that started on
--------------------------
*Seen:* the first stress run of the new switch began with the gate at ct and x at cb in
hold, so the first edge kicked x 1.5 V below cb.
*Cause:* x and the gate form a latch through MP8, MNd, MPx and MN11, and the operating
point may take either state.
*Fix:* MNs (x to vdd, gate kd) conducts only while x sits below vdd less a threshold in
hold, which sets the latch to hold at power-up. In track kd is low and MNs is off.

Isolated well that led its devices
----------------------------------
*Seen:* ``make stress`` on the first cuts of the well. With the well on cb through an lvt
nfet connected as a diode, the well trailed cb by 0.2 to 0.7 V, and MN10's gate sat
1.80 V above it at ss_cold where the judge finds no channel. With MN9 1 µm long, cb
trailed the top plate by more than 0.5 V after a full-scale step, which lost MN10's
channel in the same way. The gate's fall at track end kicked the well to -0.31 V at
ss_cold.
*Cause:* every device in the well needs the well at or below its terminals and its gate
within vdd of it, so the well must follow cb closely but never lead it, and cb must
follow the input about as fast as the array does.
*Fix:* MN9 at minimum length, so that cb follows the input with a time constant of a
few ns. MNws, a boosted nfet 0.5 µm long, ties the well to cb in track, and Cw (about
100 fF) holds the well against the gate's fall. MNw pulls the well to vss ahead of cb at
track end, and MN1 (2 µm long) takes cb down over some 30 ns, so that x can follow ct.

Redesigned switch under the stress judge
----------------------------------------
*Seen:* ``make stress`` on the redrawn switch (schematic). MN10's gate to bulk with no
channel, 2.55 and 2.58 V before, is met at both corners, and the overvoltages of 0.1 to
0.5 V are gone. What is left breaks the rule only at edges, by at most 0.11 V of
\|Vgs\|, \|Vgd\| or \|Vds\| and 0.13 V of forward bias (worst figures over the rule's limit,
in mV).

.. list-table::
   :header-rows: 1

   * - Miss
     - ff_hot (vdd 1.98 V)
     - ss_cold (vdd 1.62 V)
   * - The phase logic's outputs overshoot their rails at each input edge (kd at the
       edge of sample, which also lifts MNs's gate above vdd with no channel)
     - 46 (MN21 \|Vds\|), forward 46 (MP20)
     - 68 (MN21 \|Vds\|), forward 68 (MP20)
   * - The same overshoot of kd, through Ck, lifts x above ct at track start (\|Vgd\| of
       MP8, MPx, MN11)
     - 39
     - 60
   * - x's fall at track start kicks the gate below cb, which sits at vss (\|Vgs\| of MP3,
       forward bias of MNd)
     - 112, forward 106
     - 110, forward 103
   * - x trails ct from above while MN1 takes cb down at track end (forward bias of MPx)
     - 134
     - 110
   * - ct comes back to vdd from below while C1 recharges (forward bias of MP3, whose
       n-well sits on ct)
     - 94
     - 65
   * - cb trails a falling input from above at track start, and the well with it
       (forward bias of MN9 and MN10)
     - 50
     - 47
   * - The join at track start takes cb below vss through C1 (forward bias of MN1)
     - 41
     - 22

Attempts on the worst of them, at ff_hot: MN1 at L 0.5, 1, 2 and 3 µm gave 204, 161,
134 and 123 mV of forward bias at MPx, and L 2 µm was kept, since cb must still reach
vss well inside the hold phase at ss_cold. MPx at W 4 µm undid the kick at track end
(0.81 V over the rule on MNd). MP8 at W 1 µm and MNd at W 0.6 µm left the gate's kick
at track start within 6 mV of the row above.

*Cause:* every edge carries a node a little past the level that holds it, through the
coupling of the devices it drives, and the judge fails any forward bias and any excess
over vdd. Each row is such an overshoot or a trailing node. Meeting the rule needs a
margin between each node and the rails of its domain: the phase logic on inner rails a
little inside vdd and vss, x held in hold below ct rather than at it, cb in hold a
little above vss, and MP3's n-well on a node that stays at or above both vdd and ct.

*Fix:* not yet. Both corners are listed in ``signoff/pending`` with these figures.
Tracking still settles: every sample of the stress deck ends within 0.01 mV.

Switch under the stress judge, attempts 2 and 3
-----------------------------------------------
*Seen:* ``make stress`` had not been run since Ck went from 7 µm to 9 µm. The same deck and
judge on the netlist of 342585c read a worse forward bias at MPx at track end (187 mV at
ff_hot and 148 mV at ss_cold, against 134 and 110 mV with Ck at 7 µm), since x now carries
more charge through MPx as ct falls. Each attempt below was made in the schematic and the
layout, and run with ``make netlists && make stress``. The worst figures that the rule
judges, in mV (\|Vgs\|, \|Vgd\|, \|Vds\|, gate to bulk with no channel, forward bias), schematic:

.. list-table::
   :header-rows: 1

   * - Run
     - ff_hot (vdd 1980 mV)
     - ss_cold (vdd 1620 mV)
   * - Before, Ck 9 µm (342585c)
     - 2095, 2075, 2075, 2025, 187
     - 1731, 1720, 1720, 1687, 148
   * - Attempt 2 (3a6c344), drawn switch does not turn on
     - 2040, 2028, 2033, 2021, 96
     - 1698, 1685, 1685, 1682, 83
   * - Attempt 3 as first drawn (9f8e103), the same
     - 2029, 2029, 2029, 2020, 90
     - 1696, 1683, 1683, 1677, 72
   * - Attempt 3 kept (dd5800c)
     - 2094, 2070, 2070, 2023, 107
     - 1743, 1729, 1729, 1682, 115

2. MN21 from 1 µm to 0.42 µm wide, so that kd and x fall more slowly at track start and
   MNd holds the gate at cb through more of x's fall. MP3 from 2 µm to 0.5 µm and MN1 from
   1 µm to 0.42 µm wide. At track end MP3 turns on as soon as the gate reaches cb and takes
   ct down into vdd, and that, more than MN1, set how fast ct fell and how far x trailed it.
   On the schematic MP3's \|Vgs\| over vdd, which the gate's dip below cb sets, fell from 115
   to 60 mV at ff_hot and from 111 to 78 mV at ss_cold, and MPx's forward bias from 187 to
   92 mV and from 148 to 83 mV. The sampling bench on the schematic read 0.342 and
   0.359 LSB at tt and ss_cold. The drawn switch, however, no longer turned on at ss_cold
   and ff_hot (below).
3. MNd from 1 µm to 2 µm wide, so that it holds the gate harder while x falls, and Ccb from
   22 µm to 27 µm square, so that cb moves less when C1 gives the gate its charge. On the
   schematic nine of the ten worst figures fell by 1 to 11 mV more, the sampling bench read
   0.353 and 0.375 LSB at tt and ss_cold, and the rising full-scale step of
   ``make sampling`` settled in 55.4 ns instead of 44.8 ns, since MN9 charges the larger
   Ccb. ``signoff run signoff/bootstrap_switch.toml`` then stopped the sampling row at
   ss_cold and ff_hot with "the best instant 2.01e-08 s lies at the edge of the search",
   and passed it at tt. In
   the stress deck on the extracted switch (its altermod lines renamed to the extracted
   diodes) with MN21's width alone changed, the switch
   tracked with MN21 at 1 µm and 0.7 µm (the gate at 1.40 and 0.75 V 9 ns after sample
   rose, ss_cold) and not at 0.55 µm or 0.42 µm. A slower kd lets MPx pull x back to ct
   before MP8 lifts the gate, the failure of "The extracted switch does not turn on". MN21
   went back to 1 µm, since 0.7 µm leaves little margin, and with it the gate's dip came
   back. Ccb went back to 22 µm, since with MN21 at 1 µm it moved no figure by more than
   3 mV. The switch keeps MP3 at 0.5 µm, MN1 at 0.42 µm and MNd at 2 µm, which leave the
   rule's forward bias 80 mV lower at ff_hot and 33 mV lower at ss_cold than before, and
   MP3's \|Vgs\| 12 mV higher at ss_cold.

Trials on edited copies of the netlist, in the same deck and judge, that were not adopted:

- A 100 fF MIM from kd to vss slowed kd at ff_hot, but at ss_cold x was kicked 0.47 V below
  cb and the rule broke by 0.65 V.
- MN21 0.5 µm long: the switch no longer turned on at ff_hot. At 0.2 to 0.3 µm, MP3's
  \|Vgs\| fell but kd's own undershoot below vss rose by as much.
- MN1 4 µm long: cb stood 17 mV above vss at the end of hold at ss_cold, so C1 came short.
- MPx at 1 µm and 0.5 µm read 160 and 267 mV of forward bias, at 3 µm MP3's forward bias
  rose to 150 mV, and at 4 µm the switch stopped tracking.
- MP3's n-well on a node picked by two thick pfets (MPa from ct, MPb from vdd with its gate
  on ct), as the last note proposed, read 225 to 484 mV of forward bias. With MPa's gate on
  vdd the node lags a rising ct while ct lies within a thick threshold above vdd, and with
  MPa's gate on x it follows ct's dip below vdd at the join. At power-up neither device
  conducts, and with all three thick pfets on the node it rested 0.2 V below vdd at
  ss_cold.
- A thin nfet from vdd to the gate, its gate on sample, charged the gate at track start
  and removed the gate's dip, but it sees up to 3.5 V from gate to source when sample
  falls before the gate does.
- C1 at 27 µm square took 9 mV off the forward bias at ff_hot and added 17 mV to MP8's
  \|Vgs\| there.

What is left at dd5800c, in mV over the rule's limit:

.. list-table::
   :header-rows: 1

   * - Miss
     - ff_hot
     - ss_cold
   * - The gate's dip below cb as x falls at track start (\|Vgs\| of MP3, forward bias of MNd)
     - 114, 107
     - 123, 115
   * - ct below vdd while C1 gives the gate its charge with cb held (forward bias of MP3,
       whose n-well sits on ct)
     - 93
     - 55
   * - x trails ct from above after track end (forward bias of MPx)
     - 91
     - 82
   * - x's rise kicks the gate above ct at track end (forward bias of MP8)
     - 68
     - 70
   * - kd passes its rails at sample's edges (\|Vds\| and forward bias of MN21 and MP20, gate to
       bulk of MNs)
     - 43
     - 62
   * - x passes ct or cb at track start (\|Vgd\| of MN11, MP8 and MPx)
     - 54
     - 55
   * - cb below vss at the join (forward bias of MN1 and of the well's devices)
     - 55
     - 30
   * - The input falls below the well after a falling step (forward bias of MN9 and MN10)
     - 46
     - 43

*Cause:* each miss is a node carried past the level that holds it by the coupling of an
edge, or a node that trails another through a device of finite drive. Sizing trades one
against the next: a slower kd shrinks the gate's dip but stops the drawn switch turning on,
and a stronger MPx keeps x at ct but lets the gate rise above ct. With the judge at 0 mV of
forward bias, no resizing of this form reaches zero.

*Fix:* not met. Both corners stay listed in ``signoff/pending`` with the figures of
dd5800c. Tracking still settles within 0.01 mV in every sample of the stress deck. At
dd5800c the sampling bench on the schematic (``signoff sim signoff/bootstrap_switch.toml
sampling --schematic --samples 0``) read 0.342 and 0.359 LSB at tt and ss_cold, with the
instant moving by 6 and 9 ps over 0.3 to 1.5 V, and ``signoff run
signoff/bootstrap_switch.toml`` read 0.373, 0.388 and 0.374 LSB at tt, ss_cold and ff_hot on
the extracted switch. In the stress deck the extracted switch of dd5800c turns on a little
more slowly at ss_cold than that of 342585c (the gate at 1.07 V against 1.31 V 9 ns after
sample rose, 2.89 V against 2.91 V 40 ns after it), and every sample still ends within
0.01 mV. ``make sampling`` (ss_cold, schematic) gives an on-resistance of 94.3
to 94.4 Ω, full-scale steps within half an LSB after 44.6 ns rising and 36.2 ns falling,
and top-plate steps of -1.46 and -1.02 mV at the sampling edge.

Largest trim step over its design target at ff_hot
--------------------------------------------------
The project row trim_step_target asks for a largest step of 1.9 mV, so that either code
of a unanimous neighbour vote leaves at most 2 mV. It read 2.45 mV at ff_hot in the first
circuit, while the trim range at ss_cold must stay at 25 mV or more. The two ends pull
against each other. A unit's step follows the input pair's overdrive, which is about twice
as large at ff_hot as at ss_cold (range 57.15 against 28.25 mV in attempt 1). The step
also shrinks along the code as the switched capacitance adds to the Di node's own, so the
largest step, near code 0, is 1.23 times the mean. Together they set the largest ff_hot
step to about 2.02 × 1.23 / 31 = 0.080 of the ss_cold range, against 1.9 / 25 = 0.076.
A larger fixed Di load does not help, because the unit must grow with it to keep the
range and the ratio stays.

Attempts, each with nominal devices (``benches/trimrange.tcl``):

1. Unit 0.55 µm wide with 6 fF Di routes (the sizing above): largest step 2.30 mV at
   ff_hot, range 28.25 mV up at ss_cold on the schematic. The drawn cells then carried
   18 fF on each Di node, and the unit adopted for them (0.42 µm by 0.24 µm) gives
   2.50 mV at ff_hot and 29.85 mV at ss_cold, extracted.
2. The input pair as nfet_01v8_lvt, whose overdrive moves less between the corners, on
   the schematic: range 38.65 mV up at ss_cold and 72.95 mV at ff_hot (ratio 1.89
   against 2.02), largest step 2.95 mV at ff_hot. Scaled to a 25.5 mV range this gives
   about 1.95 mV, still over 1.9 and with no margin on the range, so it was not adopted.
3. The unit as a native device (nfet_03v3_nvt, 0.42 µm by 0.5 µm, the kit's smallest)
   in ``cells/trim_array.tcl`` and ``layout/comparator.tcl`` alike, drawn and extracted.
   Adopted, and the row is met at every corner (below).

The analysis behind attempt 3 started from ``signoff sim signoff/demitra.toml trimrange
--corner ff_hot`` on the CI design. It read steps of 2.35 to 2.50 mV within three codes
of zero and 1.65 to 1.80 mV near ±31, so the fall along the code is as described above.
The spread between the corners, though, is not the input pair's alone. A linear 2 fF
capacitor added to dip moved the trip point at ss_cold by 5.5 mV, so a unit step there
(0.93 to 1.08 mV) was worth only about 0.36 fF of linear load, well under the unit's
0.85 fF of gate. The 1.8 V unit keeps its channel only while Di is above its threshold,
which is highest at ss_cold, so the unit loses the largest share of its charge at the
corner that sets the range. A native device keeps its channel down to a few tenths of a
volt. In a C-V ramp of one unit in a deck of its own (on less off, averaged over Di from 0.4 V to
vdd), the switched capacitance went from 0.45 fF at ss_cold to 0.52 fF at ff_hot for the
1.8 V unit, and from 0.42 to 0.39 fF for the native one. With the CI's extracted units
changed to the native device in a copy of the netlist, the trim range was 33.15 mV at ss_cold and
44.15 mV at ff_hot, a ratio of 1.33 against 2.08. The native unit's switched capacitance
at ss_cold is close to the old unit's, so it needs no resizing. Its thick-oxide diffusion
needs a unit pitch of 1.4 µm in place of 1.2 µm, so each Di node now carries 13.5 fF of
wiring in the trim array (10.6 fF before). DRC, LVS and extraction of both cells pass
(``signoff run signoff/comparator.toml --only drc,lvs,pex``).

The other ideas were weighed and set aside:

- Unit sizes corrected per bit cannot even the steps out. The low bits' steps fall along
  the code whatever their size, and the carry into bit 4 multiplies any change of the
  low bits by about 30.
- A fixed, always-enabled load on both Di nodes leaves the fall along the code as it is,
  as described above.
- A complementary array, which adds m units on one node and takes m off the other so
  that their sum stays put, gives even steps. It needs a unit of half the present
  switched capacitance, twice the units and an inverter for each bit and side. The
  shortest 1.8 V unit (L 0.15 µm) has that capacitance, but it spreads more between the
  corners (0.22 fF at ss_cold, 0.27 fF at ff_hot).

With the native unit, ``signoff sim signoff/demitra.toml trimrange`` on the drawn and
extracted cells read:

=========  ==================  ============  =============
Corner     Range up / down     Largest step  Smallest step
=========  ==================  ============  =============
tt         37.75 / 38.30 mV    1.50 mV       1.00 mV
ss_cold    30.95 / 31.50 mV    1.25 mV       0.80 mV
ff_hot     41.45 / 42.30 mV    1.60 mV       0.90 mV
=========  ==================  ============  =============

The steps still fall along the code, from 1.55 to 1.60 mV next to zero to 1.15 to
1.25 mV near ±31 at ff_hot. ``signoff sim signoff/demitra.toml decision --corner ss_cold``
gave 3.375 ns, and the decision bench of ``signoff/comparator.toml`` with the extracted
kit cells 3.450 ns (3.364 and 3.441 ns in the CI run). The first four mismatch samples of
the trim bench at ff_hot left -0.663 to 0.887 mV after trim, the five cases of
``tests/trim_sim.test`` passed, and the planted fault trim_bit4_14_units still fails
trim_monotonic (-1.35, -1.05 and -1.55 mV at tt, ss_cold and ff_hot). The row is met at
every corner and is no longer in ``signoff/pending``.

The smallest step at every corner is the one from code 0 to +1 (0.90 mV at ff_hot, against
1.55 mV on either side). Code 0 is set with the sign low, and at magnitude 0 the sign
alone moves the trip point at ff_hot from 0.825 to 0.175 mV (the extracted cells, ramped
outside the benches). Di couples to the enable nodes through the off units and the wiring, and at
magnitude 0 each enable node is held high by one pull-up or by two, as the sign selects.
With 1 pF added on every enable node in a copy of the netlist, the shift fell to
0.05 mV. The 1.8 V unit showed it too (2.10 mV against 2.45 mV at ff_hot). It shortens
that one step only, so it was left as it is.


DAC pull-up too slow at ss_cold
-------------------------------
*Seen:* one conversion at ss_cold (nominal devices, high capacitors) read +240.5 LSB as
768 against 752 at tt. The N side's 128-unit half rose with a time constant of 7 to 12 ns
and stood at 0.85 V of 1.2 V at the second evaluation edge, so topn was 57 mV short.
*Cause:* the pull-up was a pfet_01v8 of 1.5 µm a size step, source on vref and n-well on
vdd. Its gate drive is only vref, and at ss_cold it also carries 0.42 V of back bias.
*Fix:* a pfet_01v8_lvt of L 0.35 µm (its least length) and 3 µm a size step, with its
n-well on vref. A short deck under ``build/`` (ss, -40 C, 1.62 V, high capacitors, one
driver of size 8 into a 128-unit half of the real cdac, an ideal 1.2 V reference, 100 ps
input edge) gave the time for the plate to come within 2.34 mV of vref, which is 0.25 LSB
for that half:

============================================  =========
Pull-up of a size-8 driver                    Settled in
============================================  =========
pfet_01v8, W 12 µm, n-well on vdd (as drawn)  36.3 ns
pfet_01v8, W 36 µm, n-well on vdd             12.5 ns
pfet_01v8, W 48 µm, n-well on vdd             9.5 ns
pfet_01v8, W 12 µm, n-well on vref            23.2 ns
pfet_01v8_lvt, W 12 µm, n-well on vref        11.5 ns
pfet_01v8_lvt, W 24 µm, n-well on vref        5.8 ns
pfet_01v8_lvt, W 36 µm, n-well on vref        3.9 ns
============================================  =========

The nfet pull-down of the same driver takes 4.0 ns, and the kept pull-up 3.5 ns at
ff_hot. The driver's input is 44.5 fF at size 8 (charge over vdd at tt), which the logic's
bridges now take as their load. The new bench ``benches/dac_settling.sp`` holds every step
to 0.25 LSB (project row dac_settling), and the planted fault dac_pullup_vdd_well puts the
first pull-up back.

Logic bridges at tt timing at every corner
------------------------------------------
*Seen:* by reading ``spice/sar_digital.spice``: the bridges' delays and edges were the tt
figures of a buf_2 and a dfxtp_1 into 3.4 fF, at every corner.
*Cause:* the figures were typed once into the models.
*Fix:* ``spice/logic_timing.tcl`` reads the kit's tt, ss (-40 C, 1.60 V) and ff (100 C,
1.95 V) Liberty and types ``spice/logic_timing.lib``, one section a corner, which the
converter tester includes by the bench's SIGNOFF_CORNER. The DAC lines take the edge of a
dfxtp_1 into a size-8 driver (1.33 ns clock-to-Q and a 1.61 ns rising ramp at ss_cold).

Settling deck too slow at first
-------------------------------
*Seen:* the first ``benches/dac_settling.sp``, 24 cycles at reltol=1e-5, took 3 min 24 s
at ss_cold, most of it in device loading of the 35 flip-flops and the arrays.
*Cause:* the accuracy asked more time points than the figure needs.
*Fix:* two tracking cycles instead of five and reltol=1e-4, which moved the error of the
largest step by 0.007 LSB against 1e-5 at ss_cold (0.035 and 0.042 LSB on the first 12
cycles). The deck now takes about a minute at each corner.

Negative inputs one code low at tt
----------------------------------
*Seen:* ``signoff run``, converter bench at tt with nominal devices and trim code 0: -460.5
and -255.5 LSB read 50 and 255 against 51 and 256, with a residual offset of +0.39 mV in
trim mode. The positive inputs and ±51.5 LSB read right.
*Cause:* two shifts that each stay under half an LSB add up on the negative side. We ran
the first circuit's netlist at tt with the converter tester (code 0, a short script under
``build/``) and read the differential top plate and the bottom plates at every clk fall:

- The DAC's steps are short. The threshold of k differential units lies at
  k·512/(511 + Cp) LSB, and Cp was 1.455 Cu, so the steps were 0.09 % small. At the deciding
  step of -255.5 LSB (the second, against -256) the residue on the top plates was
  +0.30 LSB instead of +0.5, and at the last decision of -460.5 LSB +0.18 LSB. The sampled
  input itself was 0.03 to 0.06 LSB nearer zero than the source (switch charge injection).
- The comparator trips higher in conversion mode than in trim mode. Inputs stepped by 0.05
  and 0.1 LSB put its trip point, on the top plates at the clk fall, between +0.39 and
  +0.44 LSB (0.91 to 1.03 mV) at the second decision and between +0.28 and +0.38 LSB
  (0.66 to 0.89 mV) at the last, against +0.39 mV by the slow ramps in trim mode. Both
  residues above sit below it, so both decisions read low.

Settling was not the cause: the bottom plates left at most 0.1 LSB at any of those clk falls.
The cause of the higher trip point in conversion mode (floating top plates, the large
steps before each decision) is not isolated yet. The routed top-plate estimate raised Cp
to about 2.4 Cu at tt, which makes the steps shorter still (see the next note).

Large negative inputs two codes low at ff_hot
---------------------------------------------
*Seen:* ``make sweep`` at ff_hot (nominal devices, trim code 0): -381.5, -445.5 and
-477.5 LSB read 128, 64 and 32 against 130, 66 and 34. The positive inputs of the same
size read one code high, and every input read within one code at ss_cold.
*Cause:* a gain error from the top-plate parasitic and the shift described in the note
before. With the routed top-plate estimate, Cp is 2.913 Cu at ff_hot (48.4 fF, of which
34.1 fF is the route), so the steps are 512/(511 + 2.913), 0.37 % short, and an input of
477.5 LSB reads 1.8 LSB farther from zero. The comparator's higher trip point in
conversion mode then takes the negative side past a second code.
*Fix:* not done. The project rows top_plate_parasitic_p and top_plate_parasitic_n hold Cp
to 2 Cu at ff_hot, which keeps the steps within 0.2 % of ideal, and they are listed as not
met. The estimate in ``spice/cdac.tcl`` counts every slot between bottom plates with the
whole edge figure of the kit's metal4. A route drawn over the units' own bottom plates, with
narrow slots, may come under the bound; that waits for the array's layout.
With the drawn array (Cp 1.89 Cu, "Top-plate parasitic over 2 Cu at ff_hot") the same
inputs at ff_hot read within one code, the negative ones one code low.


Mirrored input pair in the first layout
---------------------------------------
*Seen:* ``signoff extract signoff/comparator.toml comparator``: "nfet_01v8: 15 in the
layout, 13 in the schematic", with one M2 finger's drain on dip and one M1 finger's on
din.
*Cause:* the layout script placed the right-hand fingers of the quad with the same
procedure as the mirrored halves of the comparator, which exchanges every p net for its
n net. The fingers of a common-centroid quad keep their nets across the axis.
*Fix:* ``layout/comparator.tcl`` places the four fingers one by one, each with its own
nets.

Notches beside short gate stubs and the generator's own wells
-------------------------------------------------------------
*Seen:* ``signoff run signoff/comparator.toml --only drc``: trim_array failed met1.2 at
the decode pfets' gates and nwell.2a and hvi.5 along the bottom of the pfet row.
*Cause:* where a gate contact sat 0.07 um from the via pad of its track, the 0.23 um stub
between them left notches narrower than the met1 spacing. The kit's pfet cells carry their
own nwell, which reached below the well drawn over the row and left slots between devices.
*Fix:* a stub shorter than 0.5 um is drawn as wide as its via pad, and the row's well
starts 1.7 um below the pfet diffusion edge, below every device's own well.

Dip and din coupled by interleaved trim units
---------------------------------------------
*Seen:* the first trim array, with dip and din units alternating in both rows and the
upper row half a pitch along, extracted 8.5 fF between dip and din (18.7 fF of wiring on
each node), and the decision bench gave 3.31 ns at ss_cold against 1.80 ns on the
schematic (``signoff run signoff/comparator.toml``).
*Cause:* every unit whose node's track was the far one had a gate stub across the whole
Di channel, beside the stubs of the other node 0.37 um away, so the two nodes ran side by
side once per column. Their coupling counts twice in the differential load.
*Fix:* the dip units fill the row below the Di channel and the din units the row above,
with the bits interleaved along the rows and split evenly about the axis, and the two
tracks 1.8 um apart. The same extraction gave 1.5 fF between the nodes and 10.7 fF of
wiring on each.

Trim range short on the extracted cells
---------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml trimrange --corner ss_cold`` on the extracted
comparator and trim array: 16.45 mV up and 16.65 mV down against 25 mV, where the
schematic with its 2 fF estimates gave 27.65 and 28.05 mV. The largest step fell to
0.75 mV. ``signoff run signoff/comparator.toml`` gave a decision time of 3.23 ns at
ss_cold against 1.80 ns on the schematic.
*Cause:* each Di node carries about 18 fF of extracted wiring (7.3 fF in the comparator,
10.7 fF in the trim array), nine times the estimate. A step is the unit's capacitance
against the whole Di load, so every step shrank by about 40 %.
*Fix:* the unit is now 0.24 µm long in place of 0.15 µm, still 0.42 µm wide, in both
``cells/trim_array.tcl`` and ``layout/comparator.tcl``; a longer gate adds capacitance
without widening the Di channel. On the extracted cells ``signoff sim`` gave 29.85 and
30.20 mV at ss_cold, and a largest step of 2.50 mV at ff_hot. A length of 0.22 µm gave
26.95 mV at ss_cold, too little margin. ``signoff run signoff/comparator.toml`` then gave
decision times of 2.389, 3.441 and 1.881 ns at tt, ss_cold and ff_hot, inside the 4 ns row
but over the 3 ns that the cycle budget aims at. A native unit replaced this one later
(see "Largest trim step over its design target at ff_hot").

Reference decoupling that rang with the bond wire
-------------------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml dac_settling`` with the board's reference path:
with the 100 pF vref_decap, vref was 0.61 mV off its source at a clk fall at ff_hot, and
every step's error had the same sign (0.077 LSB at the largest).
*Cause:* the on-chip capacitor and the 2 nH bond wire ring near 360 MHz with little
damping, and each DAC step excites the ring again.
*Fix:* vref_decap cut to 25 pF (15 copies in place of 60). Copies of the deck with 1.7, 8,
25 and 50 pF gave at ss_cold 0.004, 0.004, 0.003 and 0.007 LSB (0.107, 0.107, 0.101 and
0.126 mV) and at ff_hot 0.001, 0.001, 0.005 and 0.025 LSB (0.022, 0.023, 0.021 and
0.211 mV). We kept 25 pF, the best at ss_cold, at a quarter of the first area; the smaller
ones were not tried in the converter bench. The tank was later damped with a series
resistor inside vref_decap (see "CI over its time again once the converter grew").

Trim-range window predicted from a step back
--------------------------------------------
*Seen:* the CI run's planted fault trim_bit4_14_units (the top trim bit with 14 units a
side) at ff_hot: "code -14: the rising window never trips", so trim_monotonic gave no
figure and the fault was not caught.
*Cause:* each window started 1 mV below the trip point that the last step predicts. After
the fault's step back from code -16 to -15 the predicted step was negative, and the
window for code -14 started about 3.5 mV below its trip point, past the end of its 5 mV.
*Fix:* only a rising step predicts the next window; after a step back the window starts
1 mV below the last trip point, as before the windows were predicted.


Top-plate parasitic over 2 Cu at ff_hot
---------------------------------------
*Seen:* the CI run read Cp of 2.994 to 3.054 Cu at ff_hot over three samples, against the
2 Cu of the project rows top_plate_parasitic_p and top_plate_parasitic_n.
*Cause:* the top plate's route in ``spice/cdac.tcl`` was a hand estimate of 34.1 fF a side,
most of it a metal4 strap over the slot between every unit's own metal3 plate and the next.
We took the converter bench's AC deck with the netlist and header that
``signoff sim signoff/demitra.toml converter --corner ff_hot --samples 0`` wrote, and ran
it in a scratch folder with one part of the top plate taken off at a time (the comparator's
inputs or the switch's output moved to a node of their own at 0.9 V). With nominal devices
Cu is 16.61 fF and Cp was 50.27 fF (3.026 Cu), made of:

=============================================================  ======
Part of the P side's top plate                                     fF
=============================================================  ======
Route estimate (slots 22.2, spine 7.2, on to the switch 4.7)    34.07
Switch MN10, junction of its top-plate diffusion (as 2.9 µm²)    4.61
Switch MN10, gate overlap and the rest of the device             3.55
Switch output wire estimate (cw_out)                             2.00
Comparator input pair in reset                                   4.21
Comparator wiring on inp, extracted                              1.81
Everything else                                                  0.02
=============================================================  ======

*Fix:* the array is drawn and extracted, and the plates shield the top plate's metal4.
``layout/cdac_array.tcl`` (``make cdac-array``, part of ``make all``) paints one side's 511
units in rows of 16, each half-group on rows of its own, so that the units of one
bottom-plate node share one metal3 plate at the 3.84 µm pitch of the old estimate. A
0.6 µm metal4 strap runs along each row over a capm contact strip, and a 0.8 µm spine over
the first column joins the rows. Capm must keep 1.34 µm from another node's metal3
(capm.11), so rows and runs of different nodes sit further apart. The script fails on a
Magic DRC error, or when the extraction does not join all 511 units to the top plate and
the 17 bottom plates. It prints the top plate's capacitance to the substrate, which
``spice/cdac.tcl`` types in, and ``make cdac-array`` fails when the two differ. The route
on to the switch and the comparator is still the estimate of 60 µm of metal4 (4.65 fF).

- The top plate's coupling to the bottom plates (360 fF a side in the extraction) only
  adds to the units' own capacitance. It is left out of the netlist, which keeps Cu low
  and the figure in units slightly pessimistic.
- Magic leaves part of a strap's edge fringe on the substrate even over a continuous
  plate (about 40 % for one strap over a wide plate in a small test layout), so its
  figure is likely pessimistic. It was not compared with a field solver.
- The rows keep each half-group together instead of on a common centroid. A gradient
  across the array was not studied. A common-centroid floorplan would add gaps between
  nodes and so raise Cp.

Attempts, each on the ff_hot netlist with nominal devices, the rest of the circuit as in
the CI run (comparator and trim array extracted, the switch a schematic):

1. The array as first drawn, every plate 0.2 µm beyond its capm as the kit's generator
   draws it, rows of different nodes at 4.54 µm: 14.94 fF from Magic, Cp 35.80 fF
   (2.155 Cu) in the scratch AC deck. Still over.
2. Plates of different nodes reach into the gap between them as far as capm.11 lets
   them, leaving 0.4 µm of metal3 spacing (met3.3d), so their rows sit 5.28 µm apart, and
   plates reach 2 µm beyond the array's outer units. The array is 69.4 µm by 139.0 µm,
   and Magic gives 10.60 fF (20.7 aF a unit). The scratch AC deck read 31.45 fF
   (1.893 Cu), and ``signoff sim signoff/demitra.toml converter --corner ff_hot
   --samples 0`` read cp_p_units 1.893 and cp_n_units 1.886, with code error 1 LSB, trim
   code 0 and a residual offset of +0.713 mV. Kept.

Magic's DRC passes on the kept array, and the kit's KLayout deck (``sky130A_mr.drc`` with
its front-end, back-end and grid checks, run once on the GDS outside the make targets) found no error. No
density check was run.

With the three mismatch samples, ``signoff sim signoff/demitra.toml converter --corner
ff_hot`` read cp_p_units 1.864 to 1.921 and cp_n_units 1.861 to 1.898, so both rows are met
(worst 1.921 Cu, sample 2). The same run read code errors of 1 LSB and residual offsets of
+0.188 to +0.762 mV. The largest remaining parts are the switch (10.2 fF, of which MN10's
junction is 4.6 fF) and the comparator's input (6.0 fF); neither was changed.

The inputs of ``make sweep`` at ff_hot with nominal devices then read within one code
(run as described in the next note): -381.5, -445.5 and -477.5 LSB, two codes low before,
read 129, 65 and 33 against 130, 66 and 34 (trim code 0, residual offset +0.713 mV). The
ss_cold half of the sweep was not run again.

Sweep stopped at the bench's time limit
---------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml converter --corner ff_hot --samples 0`` with the
sweep's 16 inputs (``CONVERTER_INPUTS``, as ``make sweep`` sets them) was stopped by
signoff after the converter bench's 30 minutes, while other runs loaded the machine, and
gave no codes. The six-input run beside it finished in about 27 minutes.
*Cause:* the sweep converts ten inputs more than the bench, after the same trim search,
and ``make sweep`` runs it through the same bench and its time limit.
*Fix:* the converter bench's limit is now 45 minutes a run, and the damped reference
shortened every cycle (see "CI over its time again once the converter grew"). ``make
sweep`` on the damped reference, before the drawn array, took 27 minutes at ss_cold and
23 at ff_hot under ``signoff sim``. Before that, the sweep at ff_hot on the drawn array was
run once as ``tclsh benches/converter.tcl`` with the header and netlist that ``signoff
sim`` had written and the bench's ``SIGNOFF_`` variables set in its environment. Its vote noise read 0.4141 mV against 0.4147 mV under ``signoff sim``, and its
trim code, residual offset and Cp were those of the six-input run.

Reset test read unknown outputs at power-up
-------------------------------------------
*Seen:* the first run of ``benches/logic/reset_tb.sv`` in Icarus counted 47 unknown bits,
every output, at its power-up check 1 ns after time zero, and none after the first clock
edge.
*Cause:* the bench gave rst_n its low level as the declaration's initial value, which
makes no event, so the flip-flops' ``negedge rst_n`` never fired before the first clock
edge. The kit's reset flip-flops clear on the level, so this was the bench and not the
logic.
*Fix:* both logic benches drive rst_n from x to low in an assignment of its own at 0.5 ns.
``rtl/sar_logic.sv`` is unchanged.

DAC check of the logic bench widened before inverting
-----------------------------------------------------
*Seen:* the first run of ``benches/logic/model_tb.sv`` failed every DAC check, expecting
``fffeaaaa`` where the logic drove ``aaaa``.
*Cause:* the expected driver inputs were written as ``~plates[33:17]`` in the argument of
a 32-bit compare, so the 17-bit slice was widened to 32 bits before it was inverted.
*Fix:* the bench inverts into 17-bit variables first. With that, the bench and the reset
test found no fault in ``rtl/sar_logic.sv``.

DAC lines late at the slow corner
---------------------------------
*Seen:* ``signoff sim signoff/demitra.toml flow --corner tt`` with the stock clock tree read
a setup slack of -1.4505 ns at the slow corner (ss_n40C_1v60, the max.calibre extraction,
5% derate). The path runs from clk at the pin through two clkbuf_16 levels (0.81 ns) and a
dfstp_1 (plate_n[16], set at reset, 1.40 ns), then an inverter and the port's buffer to
dac_n[16] at 2.65 ns, against 1.2 ns.
*Cause:* the budget. The architecture gives 2 ns from clk rise to a new DAC state, and the
size-8 dac_driver takes 0.67 ns of it at ss_cold before its 128-unit half has moved 10% of
its swing (a scratch deck on the driver's schematic with the dfxtp_1 edge of
``spice/logic_timing.lib``). That leaves the logic 1.3 ns, less 0.1 ns of uncertainty. From
the ss_n40C_1v60 Liberty, the fastest flip-flop with asynchronous reset needs 1.08 ns from
clock to Q into the line's 50 fF (dfrtp_2), and one with asynchronous set rises in 1.6 to
1.9 ns. A buffer that clocks the 61 flip-flops adds at least 0.44 ns (clkbuf_16 into
0.15 pF). With the derate the earliest arrival is about 1.7 ns. Even a dfxtp_4 without reset
(0.97 ns) on an ideal clock would leave 0.18 ns for the whole tree.

Attempts, each the flow and ``flow/report.tcl`` into ``build/`` with the make variables
overridden on the command line:

=============================================================  ===============  ===========
Attempt                                                        Setup, slow      Power, tt
=============================================================  ===============  ===========
1. Stock clock tree of clkbuf_16                               -1.4505 ns       178.74 µW
2. Tree of clkbuf_8 (kept)                                     -1.4419 ns       149.71 µW
2a. Tree of clkbuf_4                                           -1.5928 ns       140.28 µW
2b. clkbuf_8 with clusters of up to 40 sinks and 200 µm        -1.4419 ns       149.71 µW
3. DAC lines straight from flip-flops, clkbuf_8                -1.4919 ns       181.17 µW
=============================================================  ===============  ===========

Attempt 3 ran on a scratch copy of ``rtl/sar_logic.sv`` whose DAC lines are flip-flops that
reset to the lines' starting levels, so the inverters went. The Icarus logic bench passed on
it (65,677 checks). Half of those flip-flops reset high, and the flow made them dfstp_4
cells whose rising output took 1.58 ns, so the copy was dropped and the RTL is unchanged.

flow_setup stays listed as unmet with -1.4419 ns. It can be met only by a new split of the
cycle: the routed logic reaches the drivers 2.64 ns after clk at ss_cold, the driver starts
the plate 0.67 ns later, and ``benches/dac_settling.sp`` read 0.0044 LSB against 0.25 LSB at ss_cold
over the whole half cycle (CI run on 7f9d75d). Such a split changes the architecture's budget
and waits for a review. Note also that the converter's bridges put the DAC lines at vdd/2
about 2.3 ns after clk at ss_cold (0.20 ns input buffer, 1.33 ns clock-to-Q, half of a
1.61 ns ramp), about 0.3 ns earlier than the routed logic. No bench was run with the later
lines.

*Fix:* the cycle was split again from a measurement. Scratch copies of the DAC settling
deck at ss_cold (``signoff sim``'s ``run.sp``, nominal devices) clocked the 34 flip-flops
late by D while the comparator's clock stayed put. The kit's dfxtp_1 reaches vdd/2 0.98 ns
after clk there, and the largest step error at the evaluation edge was:

====  ================================  ==========
D     DAC lines at vdd/2 after clk       Error
====  ================================  ==========
0     1.0 ns                             0.0043 LSB
2     3.0 ns                             0.0048 LSB
4     5.0 ns                             0.0054 LSB
6     7.0 ns                             0.0050 LSB
8     9.0 ns                             0.0109 LSB
10    11.0 ns                            0.134 LSB
12    13.0 ns                            1.34 LSB
====  ================================  ==========

The DAC lines now get 6 ns from clk rising (``flow/constraint.sdc``), 5 ns short of where
the error passes 0.13 LSB, and ``benches/dac_settling.sp`` clocks its flip-flops 5 ns late
so that its lines arrive at that budget in every sign-off run. It then read 0.0056,
0.0055 and 0.0054 LSB at tt, ss_cold and ff_hot, and the flow 2.8296 ns of setup slack,
0.1821 ns of hold slack, no routing violation and 142.16 µW (``signoff sim``, merged
design). The converter bench's bridges still put the lines about 2.3 ns after clk at
ss_cold, so it does not see the routed logic's 3.1 ns; the settling bench covers that
difference.

Clock tree over the power goal
------------------------------
*Seen:* the same run read power_logic as 178.74 µW, so the goal power_total_uw came to
225.02 µW with the converter's 46.28 µW, against 200 µW.
*Cause:* the stock tree clocked the 61 flip-flops through nine clkbuf_16 cells. The clock
group of the report took 91.8 µW, 61.0 µW of it internal to the buffers.
*Fix:* CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8 in ``flow/config.mk``. ``signoff sim
signoff/demitra.toml flow --corner tt`` then read 149.71 µW (clock group 62.9 µW), and the
goal 195.99 µW. A tree of clkbuf_4 reads 140.28 µW but costs 0.15 ns more setup slack at
the slow corner (attempt 2a above). The flip-flops' own 80 µW, about 1.3 µW each at the
clock's toggling, is what the architecture's budget expected.

Strings compared in a case statement under Icarus
-------------------------------------------------
*Seen:* the first model testbench stopped in vvp with "%cmp/u operand width mismatch" as
it read its +mode plusarg.
*Cause:* Icarus 13 compiles a case statement on a string variable into a compare of bit
vectors of different widths.
*Fix:* the model and its testbench compare strings with ``==`` in if-else chains.

Model tone run slow with a fixed tracking step
----------------------------------------------
*Seen:* the first model took 12.9 s in Icarus for the 2,048 conversions of the tone, with
its nominal parameters.
*Cause:* both top plates were stepped every nanosecond of every track phase, each step
summing the side's 17 capacitances, and the testbench moved the tone every half
nanosecond.
*Fix:* each side's whole capacitance is summed once after the parameters are read, and the
top plates are stepped exactly at each change of ``vin`` and at the end of tracking, with
the input held between changes. The testbench moves the tone every nanosecond while the
plates track. The same run takes 3.1 s.

SNDR that picked DC as the largest bin
--------------------------------------
*Seen:* the first trial of ``spectrum::sndr_db`` on a good model record failed with "the
largest bin is 0".
*Cause:* the search for the largest bin began at DC, which holds the mid-scale code.
*Fix:* it begins at bin 1, and ``tests/model_spectrum.test`` runs records whose tone and
spur lie either way round.

Ideal switches that read open in the array deck's test
------------------------------------------------------
*Seen:* the first stand-in drivers of ``tests/model_blocks.test``, two ngspice ``sw``
switches each, left every bottom plate floating in the AC runs, so the deck read the top
plate's whole capacitance as its parasitic alone (23.2 fF) although the operating point
had each plate on its rail.
*Cause:* the switches were open in the AC analysis although the operating point had them
closed. Why ngspice does so was not looked into.
*Fix:* each stand-in driver is a B source that gives vref with its input low and 0 with it
high, and the test reads back its 20 fF units and the known parasitic. The kit's drivers
in the real deck are transistors and were not affected.

Flow out of order under make test
---------------------------------
*Seen:* the CI run on a clean clone of 7b73fb6 ended SIGNOFF FAIL: the flow bench exited
after 18 seconds, and the flow's log began "No rule to make target ...2_1_floorplan.sdc".
The same bench had passed under ``signoff sim``.
*Cause:* ``make test`` runs the sign-off under ``make -k -j``, and ``flow/run.tcl`` called
the stock flow's make with the caller's MAKEFLAGS in its environment, so the flow took the
jobserver and ran its steps in parallel, out of their order.
*Fix:* ``flow/run.tcl`` drops MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it
starts the flow. Under a ``make -k -j`` of its own the bench then printed the figures that
``signoff sim`` gave (2.8296 ns setup, 0.1821 ns hold, no routing violation, 142.155 µW).

Well diodes that the switch's LVS cannot find
---------------------------------------------
*Seen:* ``signoff run signoff/bootstrap_switch.toml --only lvs``: "model__parasitic__diode_ps2dn:
0 in the layout, 1 in the schematic (parallel ones as one);
model__parasitic__diode_pw2dn: 0 in the layout, 1 in the schematic", with the well net
left unmatched.
*Cause:* Magic's sky130A tech has no device for the p-well to deep n-well junction or
the substrate to deep n-well junction. It extracts both as plain capacitance.
*Fix:* ``make layout`` writes the switch's netlist as Magic's flat extraction with both
diodes added at their drawn sizes, and ``signoff/bootstrap_switch.toml`` names it as the
switch's extracted netlist, which the sign-off matches against the whole schematic. The
layout script checks the transistors on the well node against the schematic
(``layout/switch_extraction.tcl``). The LVS item stays a listed tool limit.

A layout fault that the sign-off reports as an error
----------------------------------------------------
*Seen:* with the well's tap ring stubbed to vss, pex and the sampling row ended in
"error ... is not an extraction of this cell", and the faults check counts only a failed
item as a catch.
*Cause:* the sign-off cannot run a check on a project netlist that does not match the
schematic, and LVS, which would fail, already fails on the diodes.
*Fix:* the fault ``switch_well_tap_on_vss`` is caught by the layout script's own well
check, which ``make layout`` runs and which names the transistors that left the well.

Array cells without a layout hold the sampling row
--------------------------------------------------
*Seen:* with dac_driver, cdac_unit and vref_decap listed in ``signoff/bootstrap_switch.toml``
with ``layout = ""``, the sampling row read "dac_driver, cdac_unit, vref_decap has no layout
yet; not measured" and judged only its schematic item.
*Cause:* a row is measured as drawn only when every cell that its bench lists is drawn.
*Fix:* the configuration lists the switch alone, and the sampling bench includes the
array's schematic netlists itself as its load.

First drawing of the switch
---------------------------
*Seen:* Magic's DRC in the first runs of ``layout/bootstrap_switch.tcl``: met1.2 on
MN10's strips, diff/tap.21 and diff/tap.19 at the ct well's tap, nwell.8 between the ct
well and the logic's well, via3.1 on the plate pads, met3.3d beside the column's plates,
and capm.8 where Ccb's cb link rose through Cw. Then pex: "port vss lacks 2 cap_mim_m3_1
bottom plate".
*Cause:* two via pads 0.4 µm apart on one strip left a 0.08 µm notch. A thick-oxide well
needs mvnsubdiff taps with 0.33 µm of well around them and 2 µm to a 1.8 V well. Magic's
via3 type is drawn with its enclosure, 0.32 µm. Metal3 beside a plate over 3 µm wide
keeps 0.4 µm. Ccb's link was placed under Ccb without regard to the column below it. The
vss rail ended at the core, short of the plates' links.
*Fix:* one met1 box covers both pads of a strip, the ct tap is mvn with the well 0.6 µm
beyond it, the ct well starts 2.1 µm from the logic's well, via3 is 0.32 µm, the
column's right links stand 0.44 µm off the plate, Ccb's links rise right of the column,
and the vss rail runs the whole width.

The extracted switch does not turn on
-------------------------------------
*Seen:* a smoke run of the extracted switch at tt (200 Ω source at 1.2 V, 10 pF on out):
x fell to 0.41 V when kd fell, MPx brought it back to vdd before MP8 could lift g, and g
stayed at 0 V, so out never tracked. The schematic of the same run took x to 0.25 V and g
to 2.5 V within 10 ns. The sampling bench (``benches/sampling.tcl`` beside
``benches/sampling_fit.tcl`` of 641f4dd), run by ``signoff sim signoff/bootstrap_switch.toml sampling
--corner tt --samples 0``, stopped with "the best instant 2.01e-08 s lies at the edge of the
search" on the extracted switch, and read 0.342 LSB with ``--schematic``.
*Cause:* the drawn wiring, about 10 fF from x to nets other than kd and 12.8 fF on g. The
schematic fails in the same way with 10 fF from x and 12 fF from g to vss added.
*Fix:* not yet. The tracks were reordered so that g and x keep a quiet track between them
and kd (g to kd from 2.0 to 0.6 fF, x from 13 to 10 fF of other wiring). The margin has
to come from the circuit: a scratch copy of the extracted netlist with Ck at 9 µm by 9 µm
turned on in the same deck at tt, ss_cold and ff_hot (g at 2.33, 1.41 and 2.73 V 9 ns
after sample rose), where 7 µm by 7 µm stayed off at all three. In a scratch copy of the
project with Ck at 9 µm by 9 µm in both the schematic and the layout, the sampling bench
read 0.377, 0.389 and 0.378 LSB at tt, ss_cold and ff_hot on the extracted switch
(``signoff sim signoff/bootstrap_switch.toml sampling --samples 0``, nominal devices).

Sampling-instant deck stopped at a sample edge
----------------------------------------------
*Seen:* the first ``blocks::sampling_instant`` ran its ten ramps in one 4.96 µs transient,
and ngspice stopped it with a time step too small at a sample edge past 2 µs on the first
switch, at tt with nominal devices and again on one mismatch sample of the model bench.
With abstol at 1e-14, as in the switch deck, it stopped even earlier.
*Cause:* a time step of 1e-21 s, which the 0.1 ns largest step allows, is only a few units
of the last digit of a time past 2 µs, so the steps that the sample edge needs cannot be
taken there.
*Fix:* each ramp is a transient of its own, 456 ns long, in the same ngspice run, with
abstol at 1e-12. The instants moved by 0.04 ns at most against the long run.

Model stuck short of a sampling instant
---------------------------------------
*Seen:* the first tone on the model with the first switch's fitted instants never ended
and grew until vvp was killed.
*Cause:* the model waited with ``#(latest - $realtime)`` for the later of the two sides'
instants. A wait shorter than the 1 ps time step rounds to zero, so time never reached the
instant and each pass queued another stretch.
*Fix:* the wait stops within 1 ps of the instant, and the last fraction is read off the
stretch that is running.

Model SNDR with the first switch's moving instant
-------------------------------------------------
*Seen:* once the model held each side's input at its fitted t_s, ``signoff sim
signoff/demitra.toml model --corner tt`` read 45.96 to 47.86 dB on three mismatch samples
(schematic), against the sndr row's 56 dB.
*Cause:* the first switch opens 11.4 ns after the fall of sample at 0.3 V, 8.1 ns at vcm
and 0.7 ns at 1.5 V (ramps of 3 mV/ns, lag in track included, tt), because its turn-off
walks the boosted gate down over about 10 ns (design review, R31). The part of t_s that
is even in the input does not cancel between the two sides, so the differential instant
moves by about 2 ns over the range.
*Fix:* the switch redrawn with its turn-off referred to the input samples within 0.005 ns
of one instant at all five levels at tt. With its schematic the same bench read 59.80 to
59.97 dB.

Parallel runs whose failure passed
----------------------------------
*Seen:* while ``make tone`` was written after ``make crossings``, a run that exited 1 was
waited for with status 0.
*Cause:* make runs recipes in dash, where ``$(jobs -p)`` runs in a subshell and lists no
job, so the loop waited for nothing and kept status 0.
*Fix:* both targets keep each run's process id and wait for each.

Smoke run that exits 0 after a failed load
------------------------------------------
*Seen:* with its library missing, the cosim smoke deck of ``make logic-test`` exited 0.
*Cause:* the deck ends its control block with ``exit 0``, and d_cosim's failure to load
only prints a message.
*Fix:* the target fails when ngspice exits non-zero or its log has an error line, an
aborted run or a failed load, besides the three smoke conversions that must pass.

Sampling instant past the first decision at ss_cold
---------------------------------------------------
*Seen:* ``signoff sim signoff/demitra.toml model --corner ss_cold`` stopped in all three
samples: the first switch opened 23.54 ns after the fall of sample at 0.3 V, past the
first decision 15.6 ns after it, which the fit refused.
*Cause:* at ss_cold the first switch's turn-off is slow enough that the comparator's first
decision still finds the low side's plate connected to its input.
*Fix:* a decision before a side's sampling instant reads that side's plate as it tracks,
and the fit refuses only an instant past the DAC's first step, 31 ns after the fall,
since the model shifts only held values. The three samples then read 33.57 to 34.13 dB.

Switch that stayed off at the slow crossing
-------------------------------------------
*Seen:* ``make crossings`` on the drawn switch with Ck at 9 µm: at ss, -40 C, 1.62 V with
nominal capacitors the converter's trim search read 0 at every code, and the switch's
sampling bench found no instant. The switch never turned on. The sign-off's ss_cold, whose
capacitors are high, turned it on.

*Cause:* at track start the kick through Ck takes x down from ct, and MPx (its gate still
on the low gate) pulls x back up while MP8 lifts the gate. With nominal MIMs the kick is a
smaller share of vdd, and at -40 C the thick pfets' threshold is highest, so MPx won the
race.

*Fix:* Ck at 11 µm (about 240 fF). Each of these turned the switch on at that crossing and
at ss, -40 C, 1.62 V with high resistors and low capacitors (the sampling bench on the
extracted switch, nominal devices, tone_error_lsb 0.396 and 0.423 LSB for Ck): Ck at
11 µm, MP8 4 µm wide, MPx 1 µm long or 1 µm wide. Under ``make stress`` (schematic) Ck at
11 µm moved the worst figures by at most 16 mV (ff_hot 2097, 2081, 2086, 2023 mV and
117 mV of forward bias; ss_cold 1744, 1731, 1731, 1682 and 116 mV), MP8 at 4 µm read
126 mV of forward bias at ss_cold, and MPx at 1 µm long 168 mV at ff_hot, so Ck at 11 µm
was kept. At the other four crossings the sampling bench read 0.334 to 0.427 LSB, and
``signoff run signoff/bootstrap_switch.toml`` read 0.376, 0.387 and 0.375 LSB at tt,
ss_cold and ff_hot on the drawn switch.

LVS netlist that the switch's extraction must also match
--------------------------------------------------------
*Seen:* with the switch's schematic in ``signoff/bootstrap_switch.toml`` set to the LVS
netlist (the diodes marked ``lvs_ignore=open`` and left out), ``signoff run
signoff/bootstrap_switch.toml --only lvs,pex`` passed LVS but ended pex in "error ...
build/gds/bootstrap_switch.spice is not an extraction of this cell:
model__parasitic__diode_ps2dn: 1 in the layout, 0 in the schematic", and ``signoff sim
signoff/bootstrap_switch.toml sampling`` stopped on the same message before any run.
*Cause:* the sign-off matches a cell's ``extracted`` netlist against the one schematic
that its LVS also reads, by the same rules. A netlist that simulates the diodes and an
LVS netlist without them cannot both be that schematic in one configuration.
*Fix:* ``signoff/bootstrap_switch.toml`` judges the layout against the LVS netlist and
names no extracted netlist, so its pex and sampling bench take Magic's own extraction, in
which the junctions are Magic's area capacitance. ``signoff/demitra.toml`` keeps the
schematic with the diodes and simulates ``build/gds/bootstrap_switch.spice``, which
matches it. The diodes are therefore simulated in every converter bench but not in the
switch's own sampling row.

Deep n-well that floated unseen
-------------------------------
*Seen:* with the n-tap that ties the deep n-well to the vdd rail deleted, ``make layout``
exited 0 and wrote the same diode lines as before (XDpw well vdd, XDps vss vdd).
*Cause:* the layout script typed the diodes' nets by name, and no device touches the
deep n-well, so neither LVS nor the well check could see it float. Magic named the
floating node dw_4094_n492#.
*Fix:* the script reads the node that holds the deep n-well's area from Magic's .ext file
and fails unless it is vdd and holds the whole drawn well. The diodes take their nodes,
areas and perimeters from the same file. The fault ``switch_deep_well_tap_deleted``
deletes the tap.

Well junctions counted twice
----------------------------
*Seen:* the switch's simulated netlist carried Magic's 9.73 fF between well and vdd and
37.71 fF between vdd and vss beside the pw2dn and ps2dn diodes, and the schematic's
diodes (60 µm², and 170 µm² with 52 µm) were not the drawn wells (65.68 µm² with
34.93 µm, and 105.9 µm² with 43.17 µm).
*Cause:* Magic's sky130A tech extracts both junctions as capacitance at 120 aF/µm² of
area, 7.88 fF for the p-well's overlap of the deep n-well and 12.71 fF for the deep
n-well's area in the vdd node's capacitance to the substrate. A copy of the layout with
its metal, local interconnect and poly erased left exactly 7.88 fF between the two wells,
so the other 1.85 fF is wiring over the well. The schematic's sizes were typed before the well was
drawn.
*Fix:* the layout script takes both junction terms off the capacitors in
``build/gds/bootstrap_switch.spice`` and keeps the wiring, and the schematic's diodes take
the drawn sizes, with their source noted beside them.

GDS that lost its hvntm after a DRC check
-----------------------------------------
*Seen:* when the comparator's script got the shared DRC procedure, the trim array's GDS
no longer matched the one written before (KLayout: 62 shapes of layer 125/20, hvntm,
missing from the two nfet_03v3_nvt cells).
*Cause:* a Magic DRC check of the trim array before ``gds write`` drops the hvntm layer
that the GDS output generates for those cells. A check of the comparator alone, or the
DRC style alone, changed nothing.
*Fix:* every layout script writes its GDS first and then runs ``drc_clean``
(``layout/painting.tcl``), which deletes the files written when the check fails.

Turn-off kick drained by a strong MN11
--------------------------------------
*Seen:* with x driven to cb at track start (MNx) and MN11 widened to 0.84/0.15 µm, so that
x would follow cb closely in track, the gate fell from 90 to 10 % in 4.5 ns at ss_cold and
18.6 ns at ff_hot after sample fell (schematic, one switch into a 10 pF MIM, 1.5 V input),
against 80 and 54 ps before. At 1.26 and 1.5 µm it took 6.9 to 16.5 ns.
*Cause:* MN11's gate is the boosted gate, so it is fully on while kd rises and carries
x's kick into cb before MNd can pull the gate down.
*Fix:* MN11 stays weak (0.42/0.2 µm), and the kick is made faster instead (MP20 4 µm).
x still trails cb as cb charges at the top of the input range (next note).

Gate dragged under cb after track end
-------------------------------------
*Seen:* ``make stress`` on 061d6ff at ss_cold: MN11 and MNd at 1.71 V against vdd 1.62 V
for up to 340 ns of a sample, all in hold after a 1.44 V sample.
*Cause:* MNg pulled the gate towards vss while MNd held it at cb, so the gate sat 7 mV
under cb, and x, kicked to about cb + vdd and 0.1 V above ct with Ck at 11 µm, stood
more than vdd above the gate while cb discharged.
*Fix:* MNg from the gate to cb rather than to vss, so that it never takes the gate under
cb, and MPx at 3 µm, which takes x down to ct soon after the kick. Ck at 7 µm removed the
rest (MN11 and MNd over vdd for 0.07 ns of a sample, d28db51) but lost the turn-off on the
extraction (a later note), so Ck is back at 8 µm. On 199d053 MN11 and MNd pass vdd by
up to 8 mV for 2.4 ns of a sample at ss_cold (1.5 ns by more than 5 mV), as x trails cb at
track start after a high input, and otherwise only at the sampling edges, and for less than
1 ns at ff_hot (``make stress``, durations from the waves, schematic).

Slower bottom plate that raised the tone error
----------------------------------------------
*Seen:* ``signoff sim signoff/bootstrap_switch.toml sampling --corner ss_cold --schematic
--samples 0``: 0.370 LSB with MN9 0.3 µm long, against 0.363 LSB before, and 0.351 against
0.345 LSB at tt.
*Cause:* MN9 charges cb from the input. Slower, it lets cb trail a moving input, so the
gate's drive above the input varies over the tone.
*Fix:* MN9 at 0.15 µm long and 1 µm wide (0.330, 0.345 and 0.326 LSB at tt, ss_cold and
ff_hot on 199d053).

Wide MNx that spread the sampling instant
-----------------------------------------
*Seen:* the sampling bench's instants over 0.3 to 1.5 V spread by 43 ps at tt with MNx
4 µm wide, against 6 ps on 5e44e29 (schematic).
*Cause:* not traced in full. MNx still conducts at low inputs while kd rises, since its
gate is sample itself, and takes part of the kick into cb.
*Fix:* MNx at 2 µm (4 ps at tt on 199d053).

Extracted turn-on lost to MPx at the skewed crossings
-----------------------------------------------------
*Seen:* ``tclsh benches/crossings.tcl fs_cold_low turn_on`` on the drawing of 6d833fb
(MPx 6 µm, MNg to vss 4 µm long): the gate 0.44 V above a 0.36 V input 5 ns after sample
rose, and with Ck cut to 0.7 of its area 0.59 V below it. sf read 0.85 and 0.80 V. The
schematic read 1.44 V at fs.
*Cause:* at track start the gate is still low, so MPx, 6 µm wide, holds x up against
MNx while the smaller extracted kick leaves x half way. With Ck cut, the kick at track end
also failed to turn the switch off at fs, and MNg could not pull the gate down against
MP8 in hold, so x stayed low and C1 drained from one sample to the next.
*Fix:* MPx narrower (3 µm on 199d053), and MNg from the gate to cb, 1 µm long. The
drawing of a97f05d read 1.43 and 1.29 V at 0.36 V (fs, sf), the same with Ck cut.

Gate late at the top of the input range
---------------------------------------
*Seen:* the turn-on bench on 199d053's schematic at ss_cold: the gate 0.73 V above a
1.44 V input 5 ns after sample rose, against 1 V required (1.47 V above a 0.36 V input).
The drawing of a97f05d read 0.71 V at fs and 0.45 V at sf, -40 C with low
capacitors, and 0.90 V at sf with a 0.9 V input.
*Cause:* the gate rides on cb, which MN9 charges from the input over about 10 ns. With
MN9 at 2 µm (6d833fb's other sizes) cb charged in time, but x and the well trailed it
further, and ``make stress`` at ss_cold put MN11 and MNd over vdd for 2.1 ns and MNws for
5.1 ns of a sample.
*Fix:* none yet. The crossings record it as a miss. Three circuit changes that aimed at both
this and the stress rule are "Switch turn-on and stress, attempt 1" to "attempt 3".

Turn-off lost on the extraction with Ck at 7 µm
-----------------------------------------------
*Seen:* the layout script with d28db51's sizes typed in (Ck 7 µm, MP20 2 µm), run
outside the tree, one switch at 1.44 V: at ss,
-40 C the gate did not fall when sample fell and the held value was 28 mV low. At sf,
-40 C with low capacitors and Ck cut by 30 %, ``tclsh benches/crossings.tcl sf_cold_low
sampling`` stopped with "the best instant 2.01e-08 s lies at the edge of the search".
*Cause:* on the extraction kd, driven by MP20 at 2 µm, rose over about 5 ns, and MN11
carried the slow kick into cb before MNd could pull the gate down.
*Fix:* MP20 at 4 µm (on the same extraction with MP20 edited, the gate fell in 163, 264
and 332 ps at ss, fs and sf, -40 C) and Ck back at 8 µm, since with Ck at 7.5 µm the cut
copy still failed at sf.

Stress judge of one kind
------------------------
*Seen:* ``make stress`` held every device of the switch to the corner's vdd. The thick
g5v0d10v5 devices that carry the boosted nodes (MP3, MPx, MP8) read as the worst breaches
(MP3's \|Vgs\| 2.10 V at ff_hot and 1.74 V at ss_cold), while the one lasting thin-oxide
overstress sat among the edge figures.

*Cause:* the judge had one limit for every device and printed no duration.

*Fix:* each device is judged by its kind: the thin 01v8 devices against vdd, g5v0d10v5
against the 5.0 V gate oxide and 10.5 V drain that its name gives, and forward bias
against 0 V. A kind without a rating stops the judge. Each miss prints its longest stretch
above its limit, and a forward bias its longest stretch above 50 mV. On the circuit of
5e44e29 (schematic, ``make stress`` on 326155b) the thick devices meet their ratings and
miss only on forward bias. The largest misses, in mV and ns a sample:

.. list-table::
   :header-rows: 1

   * - Miss
     - ff_hot (vdd 1980 mV)
     - ss_cold (vdd 1620 mV)
   * - \|Vgd\| of the thin MN11 and MNd while x trails cb at track start
     - 2081, 10.1 ns
     - 1679, 37.7 ns
   * - Forward bias of MPx
     - 117, 19.7 ns above 50 mV
     - 102, 39.8 ns
   * - Forward bias of MP3
     - 93, 23.0 ns
     - 54, 0.6 ns
   * - Forward bias of MNd
     - 109, 0.2 ns
     - 116, 0.1 ns
   * - The phase logic's overshoot of kd and d1 (MN21 \|Vds\|, MN23 \|Vgs\|, MNs's gate to
       bulk with no channel)
     - 2023, 293 ns
     - 1682, 258 ns

The phase logic's stretches are long because kd settles back to vdd slowly from a fraction
of a millivolt above it after each input edge. Its peak of 43 or 62 mV lasts well under a
nanosecond.

Listed stress miss without a bound
----------------------------------
*Seen:* ``make stress-check`` passed any miss of the rule at a corner that
``signoff/pending`` listed, so a 3 V excursion across MN10 would have passed as a listed
miss.

*Cause:* the check read only the verdict, never the figures.

*Fix:* every listed miss has a ceiling of its figure and duration in
``signoff/stress_ceilings``, written by ``make stress-ceilings`` from the judge's output.
``benches/blocks/stress_ceiling.tcl`` fails a listed corner whose miss passes its ceiling
or has none, and a ceiling with no miss under it. The ceilings now hold the figures of the
circuit of 5e44e29. On a scratch copy of b34be8e with MN11 at half strength (1 µm long),
``make stress-check`` failed at ff_hot: MN11's \|Vgd\| read 2176 mV for 14.1 ns against
its ceiling of 2081 mV for 10.1 ns, and its forward bias 191 mV against 82 mV. Because the
ceilings are the figures themselves, any change to the switch's circuit moves some of them
and must be followed by ``make stress-ceilings`` on the new circuit.

Sampling instant measured into a bare MIM
-----------------------------------------
*Seen:* ``make tone`` read the model's codes 2 to 3 LSB from the transistors' at tt and
ss_cold, a constant 0.7 to 0.8 ns offset of the model's instant whose cause had not been
traced.

*Cause:* ``blocks::sampling_instant`` loaded the switch with a kit MIM. In the converter
each DAC driver's resistance carries its group's share of the tracking current, and the
bottom plates relax after the switch opens, which moves the held value by the slope times
the sum of (C_g/C_total)·R_g·C_g. At tt the MIM deck had read an opening of 0.160 ns
after the fall of sample on the redrawn switch's schematic, and the deck with the
converter's arrays and drivers read -0.412 ns on the schematic of 5e44e29.

*Fix:* the deck drives both switches into their own arrays, with the drivers at the
starting state, the reference through its bond and decoupling and the comparator's input
gate, and each side keeps its own instant in the model. The sampling bench takes its
instant from the same deck, and on the extracted switch the deck's instant now agrees with
the one that its tone fits to within 0.01 ns at tt and 0.03 ns at ss_cold.

Model's opening set by the deck's lag in track
----------------------------------------------
*Seen:* with the arrays and drivers as the instant deck's load, ``make tone`` on 170eecb
read the model's codes within 2 LSB of the transistors' at tt and 1 LSB at ss_cold. Fitted
to one instant, the model's codes still sampled 0.23 ns (tt) and 0.26 ns (ss_cold) after
the transistors', down from 0.70 and 0.83 ns with the MIM load.

*Cause:* the model's opening was the deck's instant plus the deck's lag in track, read
from the source. The model's own track lags by (R_source + R_on)·C_total only, while the
source also charges about 1.2 pF on the switch's input side (the boost network through MN9
in track), so the deck's lag is 0.23 ns longer at tt and the model held the input 0.23 ns
late.

*Fix:* each opening is the deck's instant plus the model's own lag at that level, from its
fitted R_on and array (``fit::track_lags``). ``make tone`` on 47c6c91 then read the model's codes
within 1 LSB of the transistors' at tt and ss_cold, and their fitted instants 0.035 and
0.040 ns apart.

First conversion after trim mode
--------------------------------
*Seen:* in every ``make tone`` run since 590ecb1 the transistors' first conversion of the
tone was their worst against one sampling instant (0.88 LSB at tt and 0.77 LSB at
ss_cold, against at most 0.51 and 0.70 LSB for the other 31). On 170eecb it was the only
conversion that the model missed by 2 LSB at tt.

*Cause:* not traced. In scratch runs at tt (the tester of 170eecb with trim mode left one
conversion ahead of the record) the first recorded conversion read 0.30 LSB from the
instant, both with the tone on during the extra conversion and with the tone switched on
at the start of the record, so the input's step at track start is not the cause and the
exit from trim mode is. In trim mode sample is low for one cycle in sixteen, so the boost
capacitor recharges for 31 ns a frame instead of 344 ns. A first track with the boost not
at its steady state read about 36 Ω weaker in the sampling-instant deck (below), which on a
tone would sample early.

*Fix:* none at first. A moving input converted right after trim mode could read about one
code off, while DC inputs were not affected, since the track still settles.

*Seen again* on the current switch (``make tone`` on 55ec4bd): 1.31 LSB from one instant at
ss_cold and 2 LSB from the model, on the first conversion only. ``make trim-recharge``
(``benches/blocks/trim_recharge.sp``, the extracted switch at ss_cold and 1.44 V, run on
the same circuits) shows the mechanism. Before each trim-mode track the boost capacitor
holds only 1.21 to 1.32 V against the 1.61 V it holds between conversions, because cb is
still well above vss when the 31 ns hold ends (MN1 is narrow and long, so that x can follow
ct down at track end). The first conversion then starts with 1.318 V, and its gate stands
1.242 V over the input 100 ns into the track against 1.49 V in the conversions after it.
The second trim frame after power-up held 1.47 V and its gate was only 0.07 V over the
input 100 ns into the track. Two ways out are open: a longer recharge in trim mode (the
logic's one low cycle in sixteen) or a faster fall of cb at track end, which the stress
judge's forward bias at MPx limits (Design failures, "Switch under the stress judge,
attempts 2 and 3").

*Fix:* when trim_mode falls the logic runs a recharge frame before the first conversion
(6497050). The edge that sees the change starts the count at 5 with the comparator in
reset, the DAC at its starting state and no capture or valid, and sample stays low through
counts 5 to 15, so the first track starts at count 0 after a conversion's whole 344 ns
hold. Trim mode itself keeps its timing, since only the first track needs the charge.
``make trim-recharge`` on e9b7fbc (extracted switch, ss_cold, 1.44 V, trim mode left after
its longest track) shows 1.610 V of boost before the first conversion against 1.614 V
before the later ones, and the gate 1.487 V over the input 100 ns into that track against
1.491 V. ``make tone`` on e9b7fbc (extracted comparator, trim array and switch, nominal
devices) read the model within 1 LSB of the transistors on all 32 conversions at tt and at
ss_cold. The first conversion after trim mode reads 252 on both at tt and 253 on both at
ss_cold, 0.35 and 0.14 LSB from the tone at one instant, and the worst conversion is
0.49 LSB (tt) and 0.65 LSB (ss_cold) from it. The logic of e9b7fbc holds the frame in a
flip-flop of its own, and 6497050 marks it by conv_en_b instead (next entry), with every
output proven equal. ``make tone`` on 6497050 read the same codes at both corners.

Recharge frame as a clock sink
------------------------------
*Seen:* ``signoff sim signoff/demitra.toml flow`` on b229c36, whose logic holds the
recharge frame in a flip-flop of its own, read power_logic 163.72 µW against 142.16 µW
on 0f43d97. With the converter's 37.67 µW (CI run of db3e702) the goal power_total_uw would
read 201.39 µW against 200 µW.
*Cause:* the 62nd sink changed the clock tree's leaves. CTS balanced them with dummy loads
of two bufinv_16, three clkinvlp_4 and a clkinv_4 cell in place of size 1 and 2 inverters,
and the clock group of the report rose from 55.4 to 76.3 µW.
*Fix:* conv_en_b is low in every deciding count of a conversion, so the logic takes a
deciding count with conv_en_b high as the recharge frame and needs no new flip-flop
(6497050). A scratch Yosys check (equiv_make and equiv_induct over 20 cycles, with the
asynchronous reset made synchronous) proved every output and every shared register of it equal to the
flag's version. The flow bench on 6497050 then read power_logic 146.26 µW (clock group
55.0 µW), setup slack 2.7534 ns and hold slack 0.1741 ns.

Sampling-instant deck read on the first track
---------------------------------------------
*Seen:* on 47c6c91, ``signoff sim signoff/demitra.toml model --corner ss_cold``
read 58.42 dB on mismatch sample 2, against the sndr_stretch row's 59 dB. Its n switch's
instants at 0.9, 1.2 and 1.5 V were about 0.5 ns earlier than at the lower levels, with a
lag 0.37 ns longer (about 36 Ω more) and steps of +0.17, 0.00 and -3.36 mV.

*Cause:* each ramp of the deck was a transient of its own that held for 200 ns from the
operating point and then tracked once, so the boost network was not yet at its steady
state. Before the model took its own lag in track, the deck's longer lag had cancelled
most of the early instant.

*Fix:* each transient samples twice, 500 ns apart, and the ramp crosses its level at the
second fall. On the same sample the n switch then read -3.850 to -3.884 ns, lags of 3.644
to 3.666 ns and steps of -1.03 to -1.64 mV, smooth over the five levels. The deck takes
74 s at ss_cold.

Once the turn-on was driven (MNx and MNg, drawing of a97f05d), the switch reaches its hold
state from the operating point, and the deck went back to one track 20 ns after it
(41b4dae). On the model bench at tt and ss_cold, three samples each, no instant moved by
more than 4 and 12 ps against the second-track reading, and no SNDR by more than 0.05 dB.

Switch turn-on and stress, attempt 1
------------------------------------
*Seen:* two figures still missed on the schematic of 3ee2909. ``make stress`` at ss_cold put
the thin MN11 and MNd over vdd for 2.38 ns of a sample (at most 8 mV over in that stretch,
89 mV at an edge), as x trails cb at track start after a high input, and MN1, MNw and MN25
up to 14 mV over for 1.0 to 5.4 ns, where hold passes vdd at track start while the gate
rises and MP24 turns off. At ff_hot MN11 and MNd stayed over for 0.06 ns, MNw for 1.82 ns and
MN1 for 1.01 ns. ``benches/turn_on.tcl`` at ss_cold read the gate 1.481, 1.220 and 0.798 V
above inputs of 0.36, 0.9 and 1.44 V, against 1 V.

Each attempt was an edited copy of ``build/bootstrap_switch.spice`` (``make netlists`` on
3ee2909) in the deck and judge of ``make stress`` at both corners, and in
``benches/turn_on.tcl`` under the ss_cold header of ``trim/spice.tcl`` (nominal devices).
No attempt met both figures, so none was taken on to the start-up and sampling benches or
drawn.

*Change:* Ccb from 22 µm to 15 µm square (about 0.45 pF), so that MN9 charges cb faster.

.. list-table::
   :header-rows: 1

   * - Run
     - MN11, MNd over vdd (ss_cold / ff_hot)
     - MN1, MNw, MN25 over vdd (ss_cold / ff_hot)
     - Gate above input at 0.36 / 0.9 / 1.44 V (ss_cold)
   * - 3ee2909
     - 2.38 / 0.06 ns
     - 5.4 / 1.8 ns
     - 1.481 / 1.220 / 0.798 V
   * - Attempt 1, Ccb 15 µm
     - 6.99 / 0.06 ns
     - 19.5 / 10.7 ns
     - 1.524 / 1.429 / 1.144 V
   * - Attempt 2, with MNy and MNz
     - 5.69 / 0.06 ns, MNy \|Vds\| 8.3 ns
     - 18.4 / 10.3 ns
     - 1.520 / 1.413 / 1.112 V
   * - Attempt 3, with MNws 2 µm and Cw 5 µm
     - 11.8 / 1.48 ns
     - 22.1 / 12.1 ns
     - 1.527 / 1.446 / 1.192 V

The turn-on was met at every level. cb now rises faster than x can follow through the weak
MN11, so MN11 and MNd stood over vdd three times as long. With the smaller Ccb, the input's
falling step in hold (through MN9 and MN10) took the well up to 6 mV under vss, with hold a
fraction of a millivolt over vdd, and both settled slowly, so MNw stood over vdd for 19.5 ns
at ss_cold. Trials with C1 cut to lower the boost and so widen the margin between the gate and x
read, at ss_cold: C1 18 µm with Ccb 15 µm, 4.17 ns and 1.046 V at 1.44 V; C1 16 µm with Ccb
15 µm, 2.05 ns and 0.971 V; C1 16 µm with Ccb 12 µm, 19.2 ns and 1.147 V.

Switch turn-on and stress, attempt 2
------------------------------------
*Change:* Ccb at 15 µm as in attempt 1, and a second path from x to cb that is off at track
end: MNy (thin, 1/0.15 µm, in the well, gate on the gate) from x to a node m, and MNz (thin,
1/0.15 µm, in the well, gate on sample) from m to cb. sample falls before kd rises, so MNz
should open the path before the kick.

*Result:* in the table of attempt 1. MN11 and MNd stood over vdd for 5.69 ns at ss_cold
instead of 6.99 ns. An nfet whose gate is sample passes only up to about vdd less its
threshold, and x trails cb above that level, where only MN11 is left. At track end m follows
x's kick through MNy, so MNz saw 2.17 V from gate to drain and MNy 2.04 V across its channel
for 8.3 ns at ss_cold: a new thin-oxide breach.

Switch turn-on and stress, attempt 3
------------------------------------
*Change:* Ccb at 15 µm as in attempt 1, and the well made to follow cb faster: MNws from
0.84/0.3 µm to 2/0.15 µm and Cw from 7 µm to 5 µm square, so that MN9 and MN11 carry less
back bias while cb rises.

*Result:* in the table of attempt 1. The turn-on improved a little more (1.192 V at 1.44 V),
but MN11 and MNd stood over vdd for 11.8 ns at ss_cold and 1.48 ns at ff_hot. The well now
follows cb closely while x does not, so the gate, the well and cb move away from x together.

Separately, MN11 at 0.42/0.15 µm instead of 0.42/0.2 µm with Ccb at 22 µm cut its stretch at
ss_cold from 2.38 to 1.48 ns and left the turn-on at 0.799 V. It was not kept: it is still over
1 ns, and a stronger MN11 drains the turn-off kick ("Turn-off kick drained by a strong MN11").

*Cause of all three:* the turn-on needs cb to rise fast, and the rule needs x to stay within
about 0.05 vdd of cb while it does (the gate sits about 0.95 vdd above cb, so the gate less x
passes vdd once x lags cb by more). x's only pull above vdd less a thick threshold is MN11,
whose strength the turn-off limits. Slowing cb's rise at the edge that the stress sees was not
tried: that edge is the rise in track after a low sample, the same rise that the turn-on
needs fast.

*Fix:* none. The switch stays as at 3ee2909. Both misses stay listed, the stress rows in
``signoff/pending`` and the turn-on in the crossings.

Structural remedies of the stress judge on netlist copies
---------------------------------------------------------
"Redesigned switch under the stress judge" named four remedies, and only MP3's n-well had been
tried. The other three were tried on edited copies of ``build/bootstrap_switch.spice`` of
3ee2909 in the deck and judge of ``make stress`` and in ``benches/turn_on.tcl`` at ss_cold, as
in "Switch turn-on and stress, attempt 1". Each offset is an ideal 0.1 V source inside the
copy, to see what the rule gains before a circuit is drawn for it.

.. list-table::
   :header-rows: 1

   * - Copy
     - Thin devices over vdd, longest (ss_cold / ff_hot)
     - Largest forward bias, mV (ss_cold / ff_hot)
     - Gate above input at 0.36 / 0.9 / 1.44 V (ss_cold)
   * - 3ee2909
     - 279 / 303 ns (the phase logic), MN11 2.38 ns
     - MNg 118, MPx 93 for 6.5 ns / MNg 113, MP3 85 for 52 ns
     - 1.481 / 1.220 / 0.798 V
   * - Phase logic on inner rails (sources of MP20, MP22, MP24 on vdd - 0.1 V, of MN21,
       MN23, MN25 on vss + 0.1 V)
     - 0.08 / 0.06 ns (MN11 and MNd at an edge)
     - MNg 106, MPx 106 for 6.1 ns / MNg 101, MP3 84 for 58 ns
     - 1.451 / 1.140 / 0.705 V
   * - x held below ct (MPx's source 0.1 V under ct)
     - 275 / 242 ns (the phase logic), MN11 3.37 ns
     - MNg 120, MPx none over 30 / MNg 118, MP3 79 for 49 ns
     - 1.494 / 1.250 / 0.835 V
   * - cb in hold above vss (MN1's source on vss + 0.1 V)
     - 272 / 218 ns (the phase logic), MN25 3.4 ns
     - MP20 103 at an edge, MPx 96 for 7.5 ns / MP3 92 for 43 ns
     - 1.387 / 1.074 / 0.631 V

- Inner rails remove every thin stretch longer than 0.08 ns, including the phase logic's slow
  settling just above vdd and MN11's stretch (at ss_cold 15 rules broke against 47, four
  of them MN11 and MNd for 0.08 ns at an edge and the rest forward bias). They cost 0.09 V of turn-on at 1.44 V and 0.2 V of the kick through Ck, which
  was sized at the least that turns the extracted switch off at sf, -40 C. The macro has no
  such rails, and two supplies 0.1 V inside vdd and vss that carry the phase logic's edge
  currents would need regulators of their own. Not drawn.
- x held below ct removes MPx's forward bias at both corners and nothing else, and lengthens
  MN11's stretch. A drawn offset of 0.1 V under a node that swings to 3.5 V is not at hand: a
  thick diode drops a threshold of about 0.9 V, which would leave MP8 part on in hold.
- cb above vss removes MN11's stretch and the forward bias of MNd and MNg, since C1 charges
  to vdd less 0.1 V and the gate sits lower over cb. For the same reason the turn-on falls to
  0.631 V at 1.44 V, further from its figure.

None of the three reaches a rule of zero forward bias, and each moves the turn-on away from its
figure. They were not drawn.

Magic crash in the array's DRC check
------------------------------------
*Seen:* the first ``.ci/run`` on b6d6b52's parent stopped in ``make cdac-array`` with a
segmentation fault right after "DRC style is now drc(full)". Rerun on the same clone, the
target crashed in two of six runs.
*Cause:* once the array's DRC check moved into ``drc_clean``, the style was first set
after the 511 units were painted and the GDS written. The crash was not traced inside
Magic.
*Fix:* ``layout/cdac_array.tcl`` sets the style before it paints, as it did before the
shared procedure. Eight runs in a row then passed.

CI over 50 minutes with the converter as the long pole
------------------------------------------------------
*Seen:* CI on db3e702 took 70 min 51 s. demitra's rows took 43 minutes and its five planted
faults 27 minutes after them.
*Cause:* signoff splits a run's cores among its faults, one each of eight, so the sndr
fault ran nine model runs of 3.4 minutes one after another. The rows run in the order of
the specification's table, so the converter's ten runs, about 13 minutes each, start after
the 48 trim runs and at eight cores run in two waves.
*Fix:* the instant deck reads one track, the swapped small groups are caught by
core_array_dnl in seconds, the trim array's fault moved to the comparator's configuration,
and demitra's run takes two cores more than the machine has. CI on 09a404f took
52 min 32 s. Its faults took 4.3 minutes, and the rest is the chain of the trim runs and the
longest converter run (24.3 minutes, a tied neighbour vote taken again). Four cores over
the machine's (edf2cbc) gave each fault three cores but started the converter's runs later
and slowed them, and CI took 62 min 25 s, so it was reverted and the figure stays listed in
``signoff/pending``.
