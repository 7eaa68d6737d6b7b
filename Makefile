# maumuxstat build and test

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIG := signoff/maumuxstat.toml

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

# sequencer for the d_cosim benches
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

channel: netlist
	signoff sim $(CONFIG) channel --corner tt

unit:
	tclsh tests/all.tcl

signoff: netlist
	signoff run $(CONFIG)

test: unit signoff
	@echo "signoff/pending:"
	@cat signoff/pending
