PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := comparator trim_array bootstrap_switch dac_driver cdac_unit vref_decap
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists cdac logic convert test signoff clean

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

clean:
	rm -rf build
