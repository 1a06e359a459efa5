# atrip: netlists, logic model for ngspice, benches

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim logic typical plots test clean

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

# Datasheet plots from the last runs of the ramp, slice and trip benches
plots:
	tclsh scripts/plots.tcl

clean:
	rm -rf build

test: netlists cosim
	tclsh tests/run.tcl
