PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := comparator trim_array bootstrap_switch dac_driver cdac_unit vref_decap
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: setup all netlists cdac cdac-array logic layout extracted picture logic-test flow convert sweep conversion-offset plots test test-procedures signoff stress \
  stress-corner stress-check stress-ceilings sampling trim-recharge crossings offset-budget step-compare tone clean

all: netlists cdac cdac-array logic layout extracted spice/logic_timing.lib

# The Debian packages that the build and tests call, and a check of the machine's tools
setup:
	@bash tools/setup.sh

# NETLISTS
netlists: $(NETLISTS) build/lvs/bootstrap_switch.spice

# xschem reads and writes its own folder under HOME, so it gets one of its own.
build/%.spice: cells/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# The LVS netlist leaves out the instances marked lvs_ignore=open (the switch's well diodes,
# which Magic extracts as no device). The sign-off's LVS of the switch compares against it.
build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o build/lvs -N $*.spice $< >build/lvs/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "LVS netlist of $* has no .subckt line"; exit 1; }

# The layout takes its trim sizes from the same file, so a new size moves both.
cells/trim_array.sch: cells/trim_array.tcl cells/trim_sizes.tcl cells/schematic.tcl
	tclsh cells/trim_array.tcl

# LAYOUT
# Magic draws the comparator and the trim array, and the bootstrapped switch with its
# extracted netlist, into build/gds. Magic exits 0 after a script error, so its log is
# read and every file must exist.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/comparator.gds build/gds/bootstrap_switch.gds

build/gds/comparator.gds: layout/comparator.tcl layout/painting.tcl cells/trim_sizes.tcl
	@rm -f build/gds/comparator.gds build/gds/trim_array.gds && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/gds/magic.log 2>&1 \
	  || { tail -20 build/gds/magic.log; exit 1; }
	@! grep -E '^Error|^layout of' build/gds/magic.log || { echo "layout: the script failed"; exit 1; }
	@test -s build/gds/comparator.gds && test -s build/gds/trim_array.gds \
	  || { tail -20 build/gds/magic.log; echo "layout: Magic wrote no GDS"; exit 1; }

# The switch's script checks that its deep n-well is on vdd, and the transistors on its
# isolated well against the schematic's netlist.
build/gds/bootstrap_switch.gds: layout/bootstrap_switch.tcl layout/painting.tcl layout/switch_extraction.tcl \
  build/bootstrap_switch.spice
	@rm -f $@ && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bootstrap_switch.tcl </dev/null >build/gds/bootstrap_switch.log 2>&1 \
	  || { tail -20 build/gds/bootstrap_switch.log; exit 1; }
	@! grep -E -A8 '^Error|^layout of' build/gds/bootstrap_switch.log || { echo "layout: the switch's script failed"; exit 1; }
	@test -s $@ && test -s build/gds/bootstrap_switch.spice \
	  || { tail -20 build/gds/bootstrap_switch.log; echo "layout: Magic wrote no GDS or netlist of the switch"; exit 1; }

# The drawn cells extracted by the sign-off's own extraction, for the tests and targets that
# simulate them outside the sign-off
extracted: build/extracted/comparator.spice

build/extracted/comparator.spice: build/gds/comparator.gds $(NETLISTS)
	signoff extract signoff/comparator.toml comparator trim_array >build/extract.log 2>&1 \
	  || { tail -5 build/extract.log; exit 1; }
	@test -s build/extracted/comparator.spice && test -s build/extracted/trim_array.spice \
	  || { echo "extracted: no netlist written"; exit 1; }

# The picture of the drawn core for the README, made by KLayout from the GDS
picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc/core_layout.png

# CDAC
cdac: spice/cdac.spice

spice/cdac.spice: spice/cdac.tcl
	tclsh spice/cdac.tcl > $@.tmp && mv $@.tmp $@

# Magic draws one side's array into build/cdac_array, checks its DRC and extracts it. The
# top plate's capacitance to the substrate that spice/cdac.tcl types in must be the one
# that this extraction prints.
cdac-array: build/cdac_array/top_to_ground.txt

build/cdac_array/top_to_ground.txt: layout/cdac_array.tcl layout/cdac_extraction.tcl layout/painting.tcl spice/cdac.tcl
	@rm -rf build/cdac_array && mkdir -p build/cdac_array
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac_array.tcl </dev/null >build/cdac_array/magic.log 2>&1 \
	  || { tail -20 build/cdac_array/magic.log; exit 1; }
	@grep -E '^(cdac_array|top_to|bottom_to)' build/cdac_array/magic.log
	@drawn=$$(sed -n 's/^top_to_ground_ff = //p' build/cdac_array/magic.log); \
	typed=$$(sed -n 's/^set drawn_ff \([0-9.]*\).*/\1/p' spice/cdac.tcl); \
	if [ -z "$$drawn" ]; then tail -20 build/cdac_array/magic.log; echo "cdac-array: the extraction gave no figure"; exit 1; fi; \
	if [ "$$drawn" != "$$typed" ]; then \
	  echo "cdac-array: spice/cdac.tcl types $$typed fF, the drawn array extracts $$drawn fF"; exit 1; fi; \
	echo "$$drawn" >$@

# LOGIC
spice/logic_timing.lib: spice/logic_timing.tcl
	tclsh spice/logic_timing.tcl > $@.tmp && mv $@.tmp $@

# vlnggen names its library after the first source and takes only a .v suffix off
# the name, so a .sv source leaves a file called .so, which is renamed here.
logic: build/sar_cosim.so

build/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	@rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- ../../rtl/sar_cosim.sv ../../rtl/sar_logic.sv >vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f build/logic/.so || { echo "vlnggen left no library"; exit 1; }
	mv build/logic/.so $@

# The logic bench and its reset test in Icarus, as the sign-off runs them, then the
# library in ngspice with a behavioural DAC and comparator.
logic-test: build/sar_cosim.so
	@rm -rf build/logic_test && mkdir -p build/logic_test/bench
	SIGNOFF_DIR=$(CURDIR)/build/logic_test/bench tclsh benches/logic.tcl >build/logic_test/bench.log 2>&1 \
	  || { cat build/logic_test/bench.log; echo "logic bench could not run"; exit 1; }
	@cat build/logic_test/bench.log
	@grep -q '^failures = 0$$' build/logic_test/bench.log && grep -q '^reset_unknowns = 0$$' build/logic_test/bench.log \
	  || { echo "logic bench failed"; exit 1; }
	cd build/logic_test && ln -sf ../sar_cosim.so sar_cosim.so \
	  && ngspice -b ../../tests/logic/cosim_smoke.cir >cosim_smoke.log 2>&1 \
	  || { tail -20 cosim_smoke.log; echo "cosim smoke test: ngspice stopped"; exit 1; }
	@! grep -i -E '^error|error:|aborted|timestep too small|cannot|failed' build/logic_test/cosim_smoke.log \
	  || { echo "cosim smoke test: the run has errors, see build/logic_test/cosim_smoke.log"; exit 1; }
	grep '^smoke' build/logic_test/cosim_smoke.log
	@test "$$(grep -c '^smoke conversion .* pass$$' build/logic_test/cosim_smoke.log)" = 3 || { echo "cosim smoke test failed"; exit 1; }

# FLOW
# The stock OpenROAD flow on the logic into build/flow, with the figures that its bench prints
flow:
	tclsh benches/flow.tcl

# CORNER HEADERS
# The kit's section of a process corner with the corner's resistor and capacitor models
# swapped in, as the sign-off corners set them: ss_cold has both high, ff_hot both low.
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined
CORNER_ff_hot := ff 85 1.98 low
CORNER_ss_cold := ss -40 1.62 high

build/corners/%.spice: Makefile
	@test -n "$(CORNER_$*)" || { echo "no corner $*"; exit 1; }
	@mkdir -p build/corners
	@set -- $(CORNER_$*); \
	sed -n "/^\.lib $$1\$$/,/^\.endl $$1\$$/p" $(KITLIB)/sky130.lib.spice | sed -e '1d;$$d' \
	  -e "s/_res_nom\.spice/_res_$$4.spice/; s/_cap_nom\.spice/_cap_$$4.spice/" \
	  -e "s/res_typical__cap_typical/res_$$4__cap_$$4/" \
	  -e 's|^\.include |.include $(KITLIB)/|' >$@.tmp; \
	test "$$(grep -c -E "_(res|cap)_$$4" $@.tmp)" = 4 \
	  || { echo "kit section $$1 did not take the $$4 passives"; rm -f $@.tmp; exit 1; }; \
	{ cat $@.tmp; echo ".temp $$2"; echo ".param vdd=$$3 vref=1.2 vcm=0.9"; } >$@ && rm -f $@.tmp

# STRESS
# The bootstrapped switch under alternating full-scale samples, judged against its
# voltage rule at each corner. The deck also prints how far each sample settled, since a
# switch that never closed would meet the rule trivially. Every corner leaves a verdict
# in build/stress/CORNER/verdict: pass, rule (a judged miss of the rule), or fail (the run
# could not be judged, or a sample did not settle). Only rule may stand as a listed miss.
STRESS_CORNERS := ff_hot ss_cold
STRESS_INCLUDES := build/bootstrap_switch.spice build/cdac_unit.spice build/dac_driver.spice \
  build/vref_decap.spice spice/cdac.spice
# A gate beyond vdd from its bulk counts as on a channel only when it is this far beyond
# the nearer of drain and source. The kit's vth at ss, -40 C (operating points at 50 mV
# drain bias) is below it for every device kind at zero body bias, 1.06 V at most, and
# for the thin nfets whose sources ride up to 1.5 V, 1.03 V. The thick devices with body
# bias kept their gates within vdd of the bulk in the stress runs.
STRESS_THRESHOLD := 1.1

stress: netlists cdac
	@rm -rf build/stress
	@status=0; for corner in $(STRESS_CORNERS); do \
	  $(MAKE) --no-print-directory stress-corner CORNER=$$corner || status=1; done; \
	for corner in $(STRESS_CORNERS); do echo "stress ($$corner): $$(cat build/stress/$$corner/verdict)"; done; \
	exit $$status

stress-corner: build/corners/$(CORNER).spice
	@rm -rf build/stress/$(CORNER) && mkdir -p build/stress/$(CORNER)
	@echo fail >build/stress/$(CORNER)/verdict
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' >build/stress/$(CORNER)/.spiceinit
	@{ head -n 1 benches/blocks/stress.sp; \
	  echo '.include $(CURDIR)/build/corners/$(CORNER).spice'; \
	  for file in $(STRESS_INCLUDES); do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/stress.sp; } >build/stress/$(CORNER)/stress.sp
	@cd build/stress/$(CORNER) && ngspice -b stress.sp >stress.log 2>&1 \
	  || { tail -20 stress.log; echo "stress ($(CORNER)) could not run: ngspice stopped"; exit 1; }
	@! grep -i -E 'error|timestep too small|aborted|singular' build/stress/$(CORNER)/stress.log \
	  | grep -v '^track_error' \
	  || { echo "stress ($(CORNER)) could not run: the log has errors, see build/stress/$(CORNER)/stress.log"; exit 1; }
	@grep '^track_error_mv' build/stress/$(CORNER)/stress.log || true
	@tclsh benches/blocks/stress_worst.tcl build/stress/$(CORNER)/stress.txt build/bootstrap_switch.spice \
	  bootstrap_switch xswitch "in switched sample vdd vss" $(STRESS_THRESHOLD) >build/stress/$(CORNER)/judge.log; \
	rule=$$?; grep -E '^(x|worst_|broken|vdd_)' build/stress/$(CORNER)/judge.log; \
	if [ $$rule -ne 0 ] && [ $$rule -ne 1 ]; then \
	  echo "stress ($(CORNER)) could not run: its judge could not read the waves or the netlist"; exit 1; fi; \
	awk '/^track_error_mv = / { count++; if ($$3 > 0.6 || $$3 < -0.6) late++ } \
	  END { exit !(count == 6 && late == 0) }' build/stress/$(CORNER)/stress.log; track=$$?; \
	if [ $$track -ne 0 ]; then \
	  echo "stress FAIL ($(CORNER)): a sample missed 0.6 mV at the end of track, or the deck printed fewer than six"; \
	  exit 1; fi; \
	if [ $$rule -eq 0 ]; then echo pass >build/stress/$(CORNER)/verdict; echo "stress PASS ($(CORNER))"; \
	else echo rule >build/stress/$(CORNER)/verdict; echo "stress FAIL ($(CORNER)): the rule is broken"; exit 1; fi

# SAMPLING
# Tracking of full-scale steps and the charge injected at the sampling edge, at ss_cold
# only, where the switch is slowest. Settling must come within half an LSB (1.17 mV).
sampling: netlists cdac build/corners/ss_cold.spice
	@rm -rf build/sampling && mkdir -p build/sampling
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' >build/sampling/.spiceinit
	@{ head -n 1 benches/blocks/sampling.sp; \
	  echo '.include $(CURDIR)/build/corners/ss_cold.spice'; \
	  for file in $(STRESS_INCLUDES); do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/sampling.sp; } >build/sampling/sampling.sp
	@cd build/sampling && ngspice -b sampling.sp >sampling.log 2>&1 \
	  || { tail -20 sampling.log; echo "sampling could not run: ngspice stopped"; exit 1; }
	@! grep -i -E 'error|timestep too small|aborted|singular' build/sampling/sampling.log \
	  | grep -v -E '^(settle|hold_step)' \
	  || { echo "sampling could not run: the log has errors, see build/sampling/sampling.log"; exit 1; }
	@grep -E '^(settle|hold_step|ron_at)' build/sampling/sampling.log
	@awk '/^settle_(rise|fall)_mv = / { count++; if ($$3 > 1.17 || $$3 < -1.17) late++ } \
	  /^hold_step_(high|low)_mv = / { steps++ } \
	  END { exit !(count == 2 && steps == 2 && late == 0) }' build/sampling/sampling.log \
	  && echo "sampling PASS (ss_cold)" \
	  || { echo "sampling FAIL (ss_cold): a step missed 1.17 mV, or a figure is missing"; exit 1; }

# TRIM-MODE RECHARGE
# Outside CI: the extracted switch at 1.44 V through six trim-mode frames, where sample is
# low for one cycle in sixteen, then the logic's recharge frame and four conversions, at
# ss_cold. It prints the boost capacitor's voltage before each track and the gate over the
# input 5 and 100 ns into it.
RECHARGE_INCLUDES := build/gds/bootstrap_switch.spice build/cdac_unit.spice build/dac_driver.spice \
  build/vref_decap.spice spice/cdac.spice

trim-recharge: netlists cdac layout build/corners/ss_cold.spice
	@rm -rf build/trim_recharge && mkdir -p build/trim_recharge
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' >build/trim_recharge/.spiceinit
	@{ head -n 1 benches/blocks/trim_recharge.sp; \
	  echo '.include $(CURDIR)/build/corners/ss_cold.spice'; \
	  for file in $(RECHARGE_INCLUDES); do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/trim_recharge.sp; } >build/trim_recharge/trim_recharge.sp
	@cd build/trim_recharge && ngspice -b trim_recharge.sp >trim_recharge.log 2>&1 \
	  || { tail -20 trim_recharge.log; echo "trim-recharge could not run: ngspice stopped"; exit 1; }
	@! grep -i -E 'error|timestep too small|aborted|singular' build/trim_recharge/trim_recharge.log \
	  | grep -v -E '^(boost|drive5|drive100)_' \
	  || { echo "trim-recharge could not run: the log has errors, see build/trim_recharge/trim_recharge.log"; exit 1; }
	@test "$$(grep -c -E '^(boost|drive5|drive100)_[a-z]+_[0-9] = -?[0-9.]+' build/trim_recharge/trim_recharge.log)" = 30 \
	  || { echo "trim-recharge: a figure is missing, see build/trim_recharge/trim_recharge.log"; exit 1; }
	@grep -E '^(boost|drive5|drive100)_' build/trim_recharge/trim_recharge.log

# CROSSINGS AND OFFSET BUDGET
# Outside CI. Each block's shortest bench at the crossings of the supply, temperature and
# passive corners, and the comparator's offset split into its three stages.
CROSSINGS := slow_cold fast_hot_low fast_cold_high ss_passive_low ff_passive_high sf_cold_low fs_cold_low

crossings: all
	@mkdir -p build/crossings
	@status=0; runs=; for crossing in $(CROSSINGS); do \
	  tclsh benches/crossings.tcl $$crossing >build/crossings/$$crossing.txt 2>&1 & runs="$$runs $$!"; done; \
	for run in $$runs; do wait $$run || status=1; done; \
	cat $(patsubst %,build/crossings/%.txt,$(CROSSINGS)) | tee build/crossings/summary.txt; exit $$status

offset-budget: netlists
	@mkdir -p build/offset_budget
	tclsh benches/offset_budget.tcl 2>&1 | tee build/offset_budget/summary.txt

# TIME STEP
# The comparator tester's trip points at two largest time steps, on mismatch samples.
STEP_CASES := tt:1 ss_cold:1 ss_cold:2 ff_hot:1 ff_hot:2

step-compare: netlists
	@for case in $(STEP_CASES); do for step in 0.2n 1n; do \
	  echo "$$case $$step" | tr ':' ' '; done; done \
	  | xargs -P 2 -L 1 sh -c 'tclsh benches/step_compare.tcl $$0 $$1 $$2' | sort

# CONVERT
# The whole converter on transistors at tt: it trims itself in trim mode, then converts
# the six DC inputs at code centres. One run took 23 minutes with every core busy.
convert: setup all
	@mkdir -p build
	signoff sim signoff/demitra.toml converter --corner tt --samples 0 2>&1 | tee build/convert.log
	@tclsh benches/print_codes.tcl build/signoff/demitra.sim.converter/spec/converter/tt/command.log

# SWEEP
# Outside CI: the converter with nominal devices at ss_cold and ff_hot, on inputs 2.5 LSB
# inside a threshold of one of the first five decisions, on the side that a late DAC step
# would cross. The two corners run side by side, about 25 minutes.
SWEEP_INPUTS := -2.5 2.5 253.5 -253.5 381.5 -381.5 445.5 -445.5 477.5 -477.5 \
  125.5 61.5 29.5 189.5 240.5 -240.5

sweep: all
	@mkdir -p build/sweep
	for corner in ss_cold ff_hot; do \
	  CONVERTER_INPUTS="$(SWEEP_INPUTS)" signoff sim signoff/demitra.toml converter --corner $$corner \
	    --samples 0 --out build/sweep/$$corner >build/sweep/$$corner.log 2>&1 & \
	done; wait
	@status=0; for corner in ss_cold ff_hot; do \
	  echo "$$corner:"; \
	  tclsh benches/print_codes.tcl build/sweep/$$corner/spec/converter/$$corner/command.log "$(SWEEP_INPUTS)" \
	    || status=1; \
	done; exit $$status

# PLOTS
# The datasheet's curves, drawn by gnuplot from the last sign-off run's folders.
plots:
	tclsh doc/plots/plots.tcl build/signoff/demitra/spec doc/plots

# CONVERSION OFFSET
# Outside CI: the converter trims itself in trim mode and measures its residual offset
# there, then ramps whole conversions read by their first decision, so that the offset on
# floating plates after the switch's charge injection is measured against the trim-mode
# figure. Nominal devices at tt and ss_cold, side by side, about 35 minutes.
OFFSET_CORNERS := tt ss_cold

conversion-offset: all
	@mkdir -p build/conversion_offset
	for corner in $(OFFSET_CORNERS); do \
	  CONVERTER_CONVERSION_OFFSET=1 signoff sim signoff/demitra.toml converter --corner $$corner \
	    --samples 0 --out build/conversion_offset/$$corner >build/conversion_offset/$$corner.log 2>&1 & \
	done; wait
	@status=0; for corner in $(OFFSET_CORNERS); do \
	  log=build/conversion_offset/$$corner/spec/converter/$$corner/command.log; \
	  echo "$$corner:"; grep -E '^(trim_code|residual_offset_mv|conversion_offset_mv|residual_hysteresis_mv|conversion_hysteresis_mv) ' $$log \
	    || { echo "  no figures in $$log"; status=1; }; \
	  grep -q '^conversion_offset_mv ' $$log || status=1; \
	done; exit $$status

# TONE
# Outside CI: the converter with nominal devices trims itself in trim mode, then converts
# 32 samples of a coherent tone near Nyquist at -1 dBFS. Each code is set against the
# model's code on the same tone, with the figures fitted in the same run, and against the
# tone sampled at one fitted instant. The corners run side by side, about 30 minutes at tt.
# signoff sim exits 1 on every run, because the rows of the six DC inputs and the power
# are not measured, so each run is judged by its own log and figures.
TONE_CORNERS := tt ss_cold
TONE_FIGURES := trim_code tone_model_error_lsb tone_fixed_model_error_lsb tone_instant_ns \
  tone_instant_error_lsb tone_sndr_db model_tone_sndr_db fixed_model_tone_sndr_db

tone: all
	@rm -rf build/tone && mkdir -p build/tone
	@status=0; runs=; for corner in $(TONE_CORNERS); do \
	  CONVERTER_TONE=1 signoff sim signoff/demitra.toml converter --corner $$corner \
	    --samples 0 --out build/tone/$$corner >build/tone/$$corner.log 2>&1 & runs="$$runs $$!"; done; \
	for run in $$runs; do wait $$run; done; \
	for corner in $(TONE_CORNERS); do \
	  log=build/tone/$$corner/spec/converter/$$corner/command.log; \
	  echo "$$corner:"; \
	  ! grep -E 'exited with|had not finished|did not start|stopped early' build/tone/$$corner.log || status=1; \
	  grep -E '^(sampling_[pn]_(instant|step|move_after_first_decision)_at|model_instant_[pn][0-9]|tone_(model|fixed|instant|sndr|offset)|model_tone_sndr|fixed_model_tone_sndr)' $$log \
	    || { echo "  no figures in $$log"; tail -5 build/tone/$$corner.log; status=1; }; \
	  for figure in $(TONE_FIGURES); do \
	    grep -q "^$$figure = " $$log 2>/dev/null || { echo "  no $$figure at $$corner"; status=1; }; \
	  done; \
	done; exit $$status

# TESTS
# The procedure and measurement tests, the logic's tests and the stress target run side by
# side, then the sign-off of every configuration.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The sign-off runs start beside the tests. The procedure tests and the stress target run
# at the lowest priority (LOW), so that they take the cores that the sign-off leaves idle
# near its end rather than slow its first runs. They have no time limit, and the
# sign-off's benches have. Every part runs to its end before
# make reports a failure.
LOW :=
test: setup all
	$(MAKE) --no-print-directory -k -j --output-sync=target LOW="nice -n 19" \
	  test-procedures logic-test stress-check $(addprefix signoff-run/,$(CONFIGS))

# The converter bench has ten runs of about 13 minutes, the longest of the run. At the
# machine's cores the last two would start only when the first eight end, so demitra's
# run takes two cores more than the machine has and starts all ten together.
SIGNOFF_CORES_signoff/demitra.toml := -j $(shell echo $$(( $$(nproc) + 2 )))

signoff-run/%:
	@echo "== signoff run $*"
	@signoff run $(SIGNOFF_CORES_$*) $*

test-procedures:
	$(LOW) tclsh tests/run.tcl

# A judged miss of the switch's rule at a corner that signoff/pending lists as
# stress:CORNER:switch_rule is a known miss, as long as every figure and duration of it
# stays within its ceiling in STRESS_CEILINGS. A stress run that could not be judged fails,
# listed or not, and so does a ceiling with no miss under it.
STRESS_CEILINGS := signoff/stress_ceilings

stress-check:
	@rm -rf build/stress
	@$(LOW) $(MAKE) --no-print-directory stress || true
	@for corner in $(STRESS_CORNERS); do \
	  listed=$$(grep -c "^stress:$$corner:switch_rule " signoff/pending); \
	  case "$$(cat build/stress/$$corner/verdict 2>/dev/null)" in \
	  pass) if [ "$$listed" != 0 ]; then echo "stress ($$corner) passes but is listed in signoff/pending: remove its row"; exit 1; fi; \
	        tclsh benches/blocks/stress_ceiling.tcl $(STRESS_CEILINGS) $$corner build/stress/$$corner/judge.log \
	          || { echo "stress ($$corner) passes but keeps ceilings in $(STRESS_CEILINGS)"; exit 1; } ;; \
	  rule) if [ "$$listed" = 0 ]; then echo "stress ($$corner) broke the rule and is not listed in signoff/pending"; exit 1; fi; \
	        tclsh benches/blocks/stress_ceiling.tcl $(STRESS_CEILINGS) $$corner build/stress/$$corner/judge.log \
	          || { echo "stress ($$corner) FAIL: a listed miss passed its ceiling in $(STRESS_CEILINGS)"; exit 1; }; \
	        echo "stress ($$corner): a listed miss within its ceilings (signoff/pending, $(STRESS_CEILINGS))" ;; \
	  *) echo "stress ($$corner) failed: it could not run or a sample did not settle, which a listed miss does not cover"; \
	     exit 1 ;; \
	  esac; done

# The ceilings of the last make stress, one line for each miss of a corner that
# signoff/pending lists. Run it only to record a circuit's listed misses, and commit the
# file with the run that it names.
stress-ceilings:
	@for corner in $(STRESS_CORNERS); do test -s build/stress/$$corner/judge.log \
	  || { echo "stress-ceilings: no judge output at $$corner, run make stress first"; exit 1; }; done
	@{ echo "# Ceilings of the switch's listed stress misses, written by make stress-ceilings from"; \
	  echo "# make stress on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells || echo ' with local changes to cells/')."; \
	  echo "# corner device quantity mV ns"; \
	  for corner in $(STRESS_CORNERS); do \
	    grep -q "^stress:$$corner:switch_rule " signoff/pending || continue; \
	    sed -n "s/^broken = \([^ ]*\) \([^ ]*\) \([^ ]*\) mV over [^ ]* mV, \([^ ]*\) ns above .*/$$corner \1 \2 \3 \4/p" \
	      build/stress/$$corner/judge.log; \
	  done; } >$(STRESS_CEILINGS)
	@grep -c -v '^#' $(STRESS_CEILINGS) | sed 's/^/stress-ceilings: lines written: /'

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
