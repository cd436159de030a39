# squelchtap-pulser

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pg_bias pg_delay_stage pg_edge pg_driver pg_bridge
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/squelchtap.toml

.PHONY: all build test signoff check demo phase crossings clean

all: build

build: $(LEAF_NETLISTS) build/seq/sequencer.spice

# Netlist each leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -qi '^\*\*\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# Synthesize the sequencer and convert it to SPICE
build/seq/sequencer.v: rtl/sequencer.sv flow/synth.ys
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -s flow/synth.ys

build/seq/sequencer.spice: build/seq/sequencer.v squelchtap/netlist.py
	$(PYTHON) -m squelchtap.netlist $< -o $@

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

check: build test signoff

# Run one event at typical and plot it
demo: build
	signoff sim $(CONFIG) event --corner tt --out build/demo/run
	$(PYTHON) -m squelchtap.plot event build/demo/event.png --source build/demo/run/spec/event/tt/event.txt

# Sweep the request phase over one clock period at ss_cold (outside CI)
phase: build
	signoff sim $(CONFIG) phase --corner ss_cold --samples 0 --out build/phase

# Run each block's shortest bench at the crossings (outside CI); a bench that
# misses a row is reported and the next one still runs
CROSSINGS := ss_cold_1v98,ff_hot_1v62,tt_1v62,tt_1v98,tt_cold,tt_hot,ss_cold_low_rc,ff_hot_high_rc
crossings: build
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml bias delay edge pulse event --corner $(CROSSINGS) --samples 0 --out build/crossings/core 2>&1 | tee build/crossings/core.log
	-signoff sim benches/crossings_output.toml output --corner $(CROSSINGS) --out build/crossings/output 2>&1 | tee build/crossings/output.log

clean:
	rm -rf build
