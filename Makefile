PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := comparator trim_array bootstrap_switch dac_driver cdac_unit vref_decap
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists cdac logic logic-test convert test signoff clean

all: netlists cdac logic

# NETLISTS
netlists: $(NETLISTS)

# xschem reads and writes its own folder under HOME, so it gets one of its own.
build/%.spice: cells/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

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

clean:
	rm -rf build
