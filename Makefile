# maumuxstat build and test

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIG := signoff/maumuxstat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist schematics channel test unit signoff
all: netlist
	signoff sim $(CONFIG) linearity --corner tt

netlist: $(NETLISTS) build/rtl/sequencer.vvp

# xschem needs its own folder in HOME, and several at once need undo in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# xschem writes the comparator into the converter's netlist
build/cells/ifc.spice: cells/comparator.sch

# schematics are typed out from their device lists
schematics:
	for list in cells/*.tcl; do tclsh scripts/schematic.tcl $$list || exit 1; done

# Sequencer for the d_cosim benches, on a 1 us time grid. When ngspice rejects an
# analog step after Icarus has advanced, the shim reports a time reversal as soon as
# the step back exceeds one Verilog tick; the benches cap their step at 1 us, and the
# sequencer acts only on clk edges, which the benches place on that grid.
build/rtl/sequencer.vvp: rtl/sequencer.sv build/rtl/timescale.f
	iverilog -g2012 -c build/rtl/timescale.f -o $@ $<

build/rtl/timescale.f:
	@mkdir -p build/rtl
	echo '+timescale+1us/1us' > $@

channel: netlist
	signoff sim $(CONFIG) channel --corner tt

unit:
	tclsh tests/all.tcl

# every configuration, each to its own verdict
signoff: netlist
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending
