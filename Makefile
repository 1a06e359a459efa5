# atrip: netlists, logic model for ngspice, the drawn DAC array, benches

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
SHELL := /bin/bash
comma := ,
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim layout lvs pex logic flow typical corners mc crossings plots test clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a user folder, and parallel runs must keep their undo state in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# Logic for d_cosim, built from source by ngspice's vlnggen with random register
# starts. vlnggen names its library after the first .v source, and ours are
# .sv, so it writes .so and we rename it.
VLNGGEN ?= vlnggen
COSIM_SEED ?= 1
COSIM_RTL := rtl/atrip_ctrl.sv rtl/atrip_cosim.sv
COSIM_FLAGS := --top-module atrip_cosim --x-assign unique --x-initial unique \
	--CFLAGS -DATRIP_SEED=$(COSIM_SEED)

cosim: build/cosim/atrip_cosim.so

build/cosim/atrip_cosim.so: $(COSIM_RTL) Makefile
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice $(VLNGGEN) -- $(COSIM_FLAGS) $(abspath $(COSIM_RTL)) </dev/null >vlnggen.log 2>&1
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# The DAC array, drawn by a Magic script into build/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dac_array.gds

build/layout/dac_array.gds: layout/dac_array.tcl
	@rm -f $@ && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) >dac_array.log 2>&1 </dev/null || { cat dac_array.log; exit 1; }
	@test -s $@ || { cat $(@D)/dac_array.log; exit 1; }

# signoff's own extraction and match (Magic and netgen) into build/extracted
build/extracted/dac_array.spice: build/layout/dac_array.gds build/xschem/dac_array.spice signoff/dac_array.toml
	signoff extract signoff/dac_array.toml dac_array

lvs: build/layout/dac_array.gds build/xschem/dac_array.spice
	signoff extract signoff/dac_array.toml dac_array

# The slice simulates the array with each bit's units merged (signoff/atrip.toml)
pex: build/pex/dac_array.spice

build/pex/dac_array.spice: build/extracted/dac_array.spice scripts/merge_units.tcl
	@mkdir -p $(@D)
	tclsh scripts/merge_units.tcl $< $@

logic:
	tclsh benches/logic.tcl

# The logic through the stock OpenROAD flow, routed and timed at slow and fast.
# The flow works in build/flow and the figures land in build/flow/figures.txt.
flow:
	tclsh flow/run.tcl

# The whole slice at the typical corner
typical: netlists cosim pex
	signoff sim signoff/atrip.toml slice --corner typ

# Recorded sweeps: each run's verdict lines and figures go to doc/, failures too.
# A sweep that fails still writes its table, and make then stops with the failure.
JOBS ?= 8
CORNER_BENCHES := slice ramp buffer_ac powerup streak trip
CORNERS := --corner typ$(comma)slow$(comma)fast
define record
	@rm -rf build/$(1) && mkdir -p build/$(1)
	set -o pipefail; status=0; \
	signoff sim $(2) -j $(JOBS) --out build/$(1)/first 2>&1 | tee build/$(1)/sim.log || status=1; \
	$(if $(3),signoff sim $(3) -j $(JOBS) --out build/$(1)/second 2>&1 | tee -a build/$(1)/sim.log || status=1;) \
	tclsh scripts/corner_table.tcl "$(4)" build/$(1)/sim.log "signoff sim $(2)$(if $(3), and signoff sim $(3))" \
		build/$(1)/first/spec/values.csv $(if $(3),build/$(1)/second/spec/values.csv) > doc/$(1).rst || exit 1; \
	exit $$status
endef

corners: netlists cosim pex
	$(call record,corners,signoff/atrip.toml $(CORNER_BENCHES) $(CORNERS),,Figures at the three corners)

mc: netlists cosim pex
	$(call record,mismatch,signoff/atrip.toml trip $(CORNERS) --samples 40,,Trip offset over mismatch)

crossings: netlists cosim pex
	$(call record,crossings,sweeps/crossings.toml trip ramp buffer_ac powerup streak overflow,,Figures at the crossings)

# Datasheet plots from the last runs of the ramp, slice and trip benches, and
# the drawn array through KLayout's Python module
PYTHON_EXE ?= python3

plots: doc/dac_array.png
	tclsh scripts/plots.tcl

doc/dac_array.png: build/layout/dac_array.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[2], 1000, 760)' $< $@

clean:
	rm -rf build

test: netlists cosim pex
	tclsh tests/run.tcl
