# atrip: netlists, logic model for ngspice, benches

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
SHELL := /bin/bash
comma := ,
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim logic typical corners mc crossings plots test clean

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

logic:
	tclsh benches/logic.tcl

# The whole slice at the typical corner
typical: netlists cosim
	signoff sim signoff/atrip.toml slice --corner typ

# Recorded sweeps: each run's verdict lines and figures go to doc/, failures too.
# A sweep that fails still writes its table, and make then stops with the failure.
JOBS ?= 8
CORNER_BENCHES := slice ramp trip buffer_ac powerup
define record
	@mkdir -p build/$(1)
	signoff sim $(2) -j $(JOBS) --out build/$(1)/sim 2>&1 | tee build/$(1)/sim.log; \
	status=$${PIPESTATUS[0]}; \
	tclsh scripts/corner_table.tcl "$(3)" build/$(1)/sim/spec/values.csv build/$(1)/sim.log \
		"signoff sim $(2)" > doc/$(1).rst || exit 1; \
	exit $$status
endef

corners: netlists cosim
	$(call record,corners,signoff/atrip.toml $(CORNER_BENCHES) --corner typ$(comma)slow$(comma)fast --samples 0,Figures at the three corners)

mc: netlists cosim
	$(call record,mismatch,signoff/atrip.toml trip --corner typ$(comma)slow$(comma)fast --samples 40,Trip offset over mismatch)

crossings: netlists cosim
	$(call record,crossings,sweeps/crossings.toml trip ramp buffer_ac powerup,Figures at the crossings)

# Datasheet plots from the last runs of the ramp, slice and trip benches
plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build

test: netlists cosim
	tclsh tests/run.tcl
