PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := comparator trim_array bootstrap_switch dac_driver cdac_unit vref_decap
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists cdac logic layout picture logic-test convert test signoff stress clean

all: netlists cdac logic layout

# NETLISTS
netlists: $(NETLISTS)

# xschem reads and writes its own folder under HOME, so it gets one of its own.
build/%.spice: cells/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# LAYOUT
# Magic draws the comparator and the trim array into build/gds. Magic exits 0 after a
# script error, so its log is read and both GDS files must exist.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.tcl
	@rm -rf build/gds && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null >build/gds/magic.log 2>&1 \
	  || { tail -20 build/gds/magic.log; exit 1; }
	@! grep -E '^Error|^layout of' build/gds/magic.log || { echo "layout: the script failed"; exit 1; }
	@test -s build/gds/comparator.gds && test -s build/gds/trim_array.gds \
	  || { tail -20 build/gds/magic.log; echo "layout: Magic wrote no GDS"; exit 1; }

# The picture of the drawn core for the README, made by KLayout from the GDS
picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc/comparator_layout.png

# CDAC
cdac: spice/cdac.spice

spice/cdac.spice: spice/cdac.tcl
	tclsh spice/cdac.tcl > $@.tmp && mv $@.tmp $@

# LOGIC
# vlnggen names its library after the first source and takes only a .v suffix off
# the name, so a .sv source leaves a file called .so, which is renamed here.
logic: build/sar_cosim.so

build/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	@rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- ../../rtl/sar_cosim.sv ../../rtl/sar_logic.sv >vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f build/logic/.so || { echo "vlnggen left no library"; exit 1; }
	mv build/logic/.so $@

# The self-checking bench in Icarus, then the library in ngspice with a
# behavioural DAC and comparator.
logic-test: build/sar_cosim.so
	@mkdir -p build/logic_test
	iverilog -g2012 -o build/logic_test/sar_logic_tb rtl/sar_logic.sv tests/logic/sar_logic_tb.sv
	vvp -n build/logic_test/sar_logic_tb | tee build/logic_test/iverilog.log
	@grep -q '^logic bench pass' build/logic_test/iverilog.log || { echo "logic bench failed"; exit 1; }
	cd build/logic_test && ln -sf ../sar_cosim.so sar_cosim.so \
	  && ngspice -b ../../tests/logic/cosim_smoke.cir >cosim_smoke.log 2>&1 || true
	grep '^smoke' build/logic_test/cosim_smoke.log
	@test "$$(grep -c '^smoke conversion .* pass$$' build/logic_test/cosim_smoke.log)" = 3 || { echo "cosim smoke test failed"; exit 1; }

# STRESS
# The bootstrapped switch under alternating full-scale samples at ff_hot, judged
# against its voltage rule. The deck also prints how far each sample settled, since a
# switch that never closed would meet the rule trivially.
STRESS_INCLUDES := build/bootstrap_switch.spice build/cdac_unit.spice build/dac_driver.spice \
  build/vref_decap.spice spice/cdac.spice

stress: netlists cdac
	@rm -rf build/stress && mkdir -p build/stress
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' >build/stress/.spiceinit
	@{ head -n 1 benches/blocks/stress.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ff'; \
	  echo '.temp 85'; \
	  echo '.param vdd=1.98 vref=1.2 vcm=0.9'; \
	  for file in $(STRESS_INCLUDES); do echo ".include $(CURDIR)/$$file"; done; \
	  tail -n +2 benches/blocks/stress.sp; } >build/stress/stress.sp
	cd build/stress && ngspice -b stress.sp >stress.log 2>&1 \
	  || { tail -20 stress.log; echo "stress FAIL: ngspice stopped"; exit 1; }
	@! grep -i -E 'error|timestep too small|aborted|singular' build/stress/stress.log | grep -v '^track_error' \
	  || { echo "stress FAIL: the run has errors, see build/stress/stress.log"; exit 1; }
	@grep '^track_error_mv' build/stress/stress.log
	@tclsh benches/blocks/stress_worst.tcl build/stress/stress.txt build/bootstrap_switch.spice \
	  bootstrap_switch xswitch "in switched sample vdd vss"; rule=$$?; \
	awk '/^track_error_mv = / { count++; if ($$3 > 0.6 || $$3 < -0.6) late++ } \
	  END { exit !(count == 6 && late == 0) }' build/stress/stress.log; track=$$?; \
	if [ $$track -ne 0 ]; then echo "tracking: a sample missed 0.6 mV, or the deck printed fewer than six"; fi; \
	if [ $$rule -eq 0 ] && [ $$track -eq 0 ]; then echo "stress PASS (ff_hot)"; else echo "stress FAIL (ff_hot)"; exit 1; fi

# CONVERT
# The whole converter on transistors at tt: it trims itself in trim mode, then converts
# the six DC inputs at code centres. Takes about ten minutes on one core.
convert: all
	@mkdir -p build
	signoff sim signoff/demitra.toml converter --corner tt --samples 0 2>&1 | tee build/convert.log
	@tclsh benches/print_codes.tcl build/signoff/demitra.sim.converter/spec/converter/tt/command.log

# TESTS
# The procedure and measurement tests, the logic's tests, the stress target, then the
# sign-off. A stress failure that signoff/pending lists under "stress:" is a known miss.
test: all
	tclsh tests/run.tcl
	signoff run signoff/comparator.toml
	$(MAKE) --no-print-directory logic-test
	@if $(MAKE) --no-print-directory stress; then :; \
	elif grep -q '^stress:' signoff/pending; then echo "stress: a listed miss (signoff/pending)"; \
	else echo "stress failed and is not listed in signoff/pending"; exit 1; fi
	signoff run signoff/demitra.toml

signoff: all
	signoff run signoff/demitra.toml

clean:
	rm -rf build
