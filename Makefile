# squelchtap-pulser

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pg_bias pg_delay_stage pg_edge pg_driver pg_bridge
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/squelchtap.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PICTURE := doc/plots_pg_output_layout.png
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all build layout picture plots test signoff check demo phase crossings flow seq rerequest spectrum clean

all: build

build: $(LEAF_NETLISTS) build/seq/sequencer.spice layout

LAYOUTS := pg_output pg_delay pg_bias

layout: $(LAYOUTS:%=build/layout/%.mag)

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

# Draw a cell with the kit's device generators; the cell's own files are
# removed first because Magic would load a stale one
build/layout/%.mag: layout/%.tcl layout/devices.tcl
	mkdir -p $(@D)
	rm -f $(@D)/$*.mag $(@D)/$*.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1
	@grep -q '^$*:' $(@D)/$*.log || { echo "magic did not finish $*; see $(@D)/$*.log"; exit 1; }

# Picture of the drawn pg_output for the documents, with the MIM layer hidden
picture: build/layout/pg_output.mag
	$(KLAYOUT_PYTHON) layout/render.py build/layout/pg_output.gds $(LAYOUT_PICTURE) --hide 89/44 --width 1200 --height 660

# Datasheet plots from a whole sign-off run, for example
# make plots RUN=build/so LABEL="of commit abc1234", after signoff run ... --out build/so;
# the mask plot comes from build/spectrum when make spectrum has run
plots: picture
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "give RUN=folder of a whole sign-off run and LABEL=its name"; exit 1; }
	$(PYTHON) -m squelchtap.plots $(RUN) doc --label "$(LABEL)" $(if $(wildcard build/spectrum/spec),--spectrum build/spectrum)

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even if another one fails. The drawn blocks' short
# runs share the machine with the whole circuit's run, and their reports are
# printed after it.
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: build
	@mkdir -p build/blocks
	status=0; \
	( result=0; for config in $(BLOCK_CONFIGS); do \
	    signoff run $$config -j 2 > build/blocks/$$(basename $$config .toml).log 2>&1 || result=1; done; \
	  exit $$result ) & blocks=$$!; \
	signoff run $(CONFIG) -j 6 || status=1; \
	wait $$blocks || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/blocks/$$(basename $$config .toml).log; done; \
	exit $$status

check: build test signoff

# Run one event at typical at the datasheet's trim code, and plot it
demo: build
	signoff sim benches/demo.toml demo --corner tt --samples 0 --out build/demo/run
	$(PYTHON) -m squelchtap.plot event build/demo/event.png --source build/demo/run/spec/demo/tt/event.txt

# Find the runt cutoff and sweep the request phase around it at every corner,
# three corners at a time (outside CI)
phase: build
	signoff sim $(CONFIG) phase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/phase

# Place and route the sequencer into build/flow for a look (outside CI); the
# seq_flow bench of the sign-off runs the same script
flow:
	flow/run.sh build/flow

# Run the sequencer's Icarus benches (outside CI)
seq: build
	signoff sim $(CONFIG) seq_tb seq_reset --out build/seq/sim

# Spectrum of a 100 k pulses/s random-polarity train through the model at
# every corner's chosen code, against the indoor UWB mask (outside CI)
spectrum: build
	signoff sim benches/spectrum.toml spectrum --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 5 --out build/spectrum

# Request again just after busy falls, at the slowest and a fast corner (outside CI)
rerequest: build
	signoff sim benches/rerequest.toml rerequest --corner ss_cold,ff_cold --samples 0 --out build/rerequest

# Run each block's shortest bench at the crossings (outside CI); a bench that
# misses a row is reported and the next one still runs
CROSSINGS := ss_cold_1v98,ff_hot_1v62,tt_1v62,tt_1v98,tt_cold,tt_hot,ss_cold_low_rc,ff_hot_high_rc
crossings: build
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml edge pulse event --corner $(CROSSINGS) --samples 0 --out build/crossings/core 2>&1 | tee build/crossings/core.log
	-signoff sim benches/crossings.toml bias delay --schematic --corner $(CROSSINGS) --samples 0 --out build/crossings/budgets 2>&1 | tee build/crossings/budgets.log
	-signoff sim benches/crossings_output.toml output --corner $(CROSSINGS) --out build/crossings/output 2>&1 | tee build/crossings/output.log

clean:
	rm -rf build
