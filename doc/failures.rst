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
*Fix:* none yet. The trim unit must be sized for the extracted load. Its W and L are set
at the top of ``cells/trim_array.tcl`` and of ``layout/comparator.tcl``, and the two rows
are listed in ``signoff/pending``. One trial on a copy, with the unit's L at 0.27 um in
both files and W kept at 0.42 um, passed DRC and LVS and gave (same trimrange bench) 33.35
and 33.65 mV at ss_cold and 68.95 and 69.65 mV at ff_hot, with a largest step of 2.85 mV at
ff_hot against 3 mV. A length between the two should meet both ends with more margin.
