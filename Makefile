# ==============================================================================
# Makefile  netlists, benches and sign-off of pinsampler
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON   ?= python3
PYTHON_EXE ?= python3

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist setup loop test clean

all: netlist

# ------------------------------------------------------------------------------
# Netlists from the leaf schematics
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout of the sampler and pump
# ------------------------------------------------------------------------------

.PHONY: layout
layout: build/layout/sspd.gds

# The kit's PCell library writes its preprocessed modules under one fixed name
# in the temporary folder, so each run gets a folder of its own to build beside
# the planted faults' copies.
build/layout/sspd.gds: layout/sspd.py
	@mkdir -p build/layout
	scratch=$$(mktemp -d) && PDK_ROOT=$(PDK_ROOT) TMPDIR=$$scratch $(PYTHON_EXE) layout/sspd.py $@; \
	    status=$$?; rm -rf $$scratch; exit $$status

# the committed picture of the layout
.PHONY: layout-plot
layout-plot: build/layout/sspd.gds
	$(PYTHON_EXE) layout/plot.py build/layout/sspd.gds doc/plots/sspd_layout.png

# ------------------------------------------------------------------------------
# OpenROAD flow of the logic
# ------------------------------------------------------------------------------

FLOW_WORK := build/flow
FLOW_GDS  := $(FLOW_WORK)/results/ihp-sg13g2/pinsampler_logic/base/6_final.gds

.PHONY: flow flow-plot
flow:
	WORK_HOME=$(FLOW_WORK) flow/run.sh

# the committed picture of the routed logic
flow-plot: flow
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) doc/plots/logic_layout.png --cell pinsampler_logic --height 700

# ------------------------------------------------------------------------------
# Set-up, main job and tests
# ------------------------------------------------------------------------------

VENV := build/venv

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# The whole loop on transistors, which the sign-off replaces by two shorter runs
loop: setup netlist layout
	rm -rf build/sim/loop_whole_tt
	PINSAMPLER_LOOP=whole PATH=$(CURDIR)/$(VENV)/bin:$$PATH bash benches/follow.sh build/sim/loop_whole_tt \
	    signoff sim signoff/pinsampler.toml loop --corner tt -j 1 --out build/sim/loop_whole_tt

.PHONY: loop-corners
loop-corners: setup netlist layout
	for corner in slow fast; do \
	    rm -rf build/sim/loop_whole_$$corner; \
	    PINSAMPLER_LOOP=whole PATH=$(CURDIR)/$(VENV)/bin:$$PATH bash benches/follow.sh build/sim/loop_whole_$$corner \
	        signoff sim signoff/pinsampler.toml loop --corner $$corner -j 1 --out build/sim/loop_whole_$$corner \
	        || exit 1; \
	done

# The loop bench's stepped runs at tt, which the model bench holds its fit to
.PHONY: recorded
recorded: setup netlist layout
	rm -rf build/sim/loop_tt
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/pinsampler.toml loop --corner tt -j 1 --out build/sim/loop_tt
	cp build/sim/loop_tt/spec/loop/tt/settling.json tests/cases/settling_tt.json

test: setup netlist layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m pytest -q tests
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH bash benches/signoff_all.sh
