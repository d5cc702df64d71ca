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
*Seen:* the first form of the check on unknown outputs in ``tests/logic/sar_logic_tb.sv``
gave failures that did not match the outputs that the bench printed.
*Cause:* the first form relied on ``$isunknown``, which did not give the expected answer
under this Icarus version.
*Fix:* the bench reduces all outputs with XOR and compares the result with ``1'bx`` using
``===``, which is what it does now.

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
ones were not tried in the converter bench.
