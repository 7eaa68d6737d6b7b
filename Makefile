# maumuxstat build and test

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
CONFIG := signoff/maumuxstat.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist linearity channel model sequencer flow test unit signoff layout rules crossings channel-change sink-noise model-records plots
all: netlist layout

netlist: $(NETLISTS) build/rtl/sequencer.vvp

# xschem needs its own folder in HOME, and several at once need undo in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# xschem writes the comparator into the converter's netlist, and the readout's three
# cells into the readout's
build/cells/ifc.spice: cells/comparator.sch
build/cells/readout.spice: cells/we_reg.sch cells/pass_read.sch cells/mirror.sch

# the drawn readout core; Magic waits on stdin after a script error, and then no GDS is written
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/gds/readout.gds

build/gds/readout.gds: layout/readout.tcl
	@mkdir -p build/gds build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/readout.tcl </dev/null >build/layout/readout.log 2>&1
	@test -s $@ || { tail -5 build/layout/readout.log; exit 1; }

doc/readout_layout.png: build/gds/readout.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/gds/readout.gds -rd png=$@

# Sequencer for the d_cosim benches, on a 1 us time grid. When ngspice rejects an
# analog step after Icarus has advanced, the shim reports a time reversal as soon as
# the step back exceeds one Verilog tick; the benches cap their step at 1 us, and the
# sequencer acts only on clk edges, which the benches place on that grid.
build/rtl/sequencer.vvp: rtl/sequencer.sv build/rtl/timescale.f
	iverilog -g2012 -c build/rtl/timescale.f -o $@ $<

build/rtl/timescale.f:
	@mkdir -p build/rtl
	echo '+timescale+1us/1us' > $@

linearity: netlist layout
	signoff sim $(CONFIG) linearity --corner tt

channel: netlist layout
	signoff sim $(CONFIG) channel --corner tt

# the model against the transistors at 55 nA, at typical
model: netlist layout
	signoff sim $(CONFIG) model --corner tt

# the sequencer's self-checking bench and reset test around the model, in Icarus
sequencer:
	tclsh tb/run.tcl

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/run.tcl

unit:
	tclsh tests/all.tcl

# the project's own LU.b and wide-metal check on the drawn core
PYTHON_EXE ?= python3
rules: build/gds/readout.gds
	$(PYTHON_EXE) layout/rules.py build/gds/readout.gds readout

# every configuration, each to its own verdict
signoff: netlist layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit rules signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# Block benches at the crossings of the supply, temperature and process ranges, outside
# CI. The results are recorded in doc/crossings.rst.
CROSSINGS := ss_0c_3v0,ff_70c_3v0,ff_0c_3v6,ss_bcs,ff_wcs
CROSSING_BENCHES := bias_dc ca_dc we_reg_ol sink mirror_dc switches comparator_tran converter ls_up_tran ls_down_tran vddd_ok

crossings: netlist
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out build/crossings; \
	status=$$?; git describe --always --dirty > build/crossings/commit; exit $$status

# Channel change over mismatch, outside CI. The bias bench runs 150 draws of two samples
# at tt, each draw's seeds being 10000 x draw + 1 and + 2. The sample with the largest
# step up (readout less hold offset) and the one with the largest step down are then run
# through the channel change at 5.5, 55 and 275 nA, with the other sample of their draw.
DRAWS := $(shell seq 1 150)

channel-change: netlist layout
	rm -rf build/channel_change
	# a draw whose two samples miss the bias row exits non-zero, so the picker checks
	# instead that every draw left both samples' measurements
	-printf '%s\n' $(DRAWS) | xargs -P 4 -I{} sh -c 'signoff sim $(CONFIG) bias --corner tt \
	    --samples 2 --seed {} -j 1 --out build/channel_change/draw_{} >/dev/null'
	seeds=$$(tclsh scripts/change_seeds.tcl build/channel_change/draw_*/spec/bias) || exit 1; \
	status=0; \
	for seed in $$seeds; do \
	    draw=$$((seed / 10000)); \
	    signoff sim benches/channel_change.toml channel_change --corner tt --samples 2 \
	        --seed $$draw --at rw=100meg,10meg,2meg --at tstop=12.1m -j 4 \
	        --out build/channel_change/change_$$draw || status=1; \
	done; \
	git describe --always --dirty > build/channel_change/commit; exit $$status

# Readout sink charge balance at 5.5 nA with injected regulator noise, in both sink
# states, outside CI, each beside a control run without the noise. The results are
# recorded in doc/sink_noise.rst.
sink-noise: netlist layout
	signoff sim $(CONFIG) sink_noise --corner tt --at sink=0,1 --at noise=0,1 --out build/sinknoise/run -j 2; \
	status=$$?; git describe --always --dirty > build/sinknoise/commit; \
	tclsh scripts/figures.tcl noise_effect build/sinknoise/run/spec/sink_noise/*/sink_noise.dat \
	    > build/sinknoise/noise_effect.txt || status=1; \
	cat build/sinknoise/noise_effect.txt; exit $$status

# Transfer curve and reading resolution of the real-number model at tt, outside CI. The
# results are recorded in doc/model_records.rst.
model-records: netlist layout
	rm -rf build/records
	mkdir -p build/records
	git describe --always --dirty > build/records/commit
	signoff sim $(CONFIG) model --corner tt -j 2 --out build/records/params
	tclsh scripts/records.tcl build/records/params/spec/model/tt/command.log build/records

# Datasheet plots from one run of each bench at tt, outside CI; needs gnuplot-nox. The
# wake bench goes first, so that the other four run beside it on the second core.
PLOT_BENCHES := wake linearity loops channel_change noise

plots: netlist layout model-records
	rm -rf build/plots
	mkdir -p build/plots
	git describe --always --dirty > build/plots/commit
	printf '%s\n' $(PLOT_BENCHES) | xargs -P 2 -I{} sh -c 'signoff sim $(CONFIG) {} --corner tt \
	    -j 1 --out build/plots/{} >build/plots/{}.log 2>&1 || { cat build/plots/{}.log; exit 1; }'
	tclsh scripts/plots.tcl
