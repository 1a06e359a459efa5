# atrip: netlists, logic model for ngspice, the drawn DAC array, benches

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
SHELL := /bin/bash
comma := ,
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim layout lvs pex logic flow typical corners mc crossings buffer_offset fullcal dark hdr_slice inl model hdr_model hdr kick hdr_delay noise plots results logic_record test clean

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
# The flow runs as signoff's flow bench, with its record and figures in build/flow.
flow:
	signoff sim signoff/atrip.toml flow --out build/flow

# The whole slice at the typical corner
typical: netlists cosim pex
	signoff sim signoff/atrip.toml slice --corner typ

# Recorded sweeps: each run's verdict lines and figures go to doc/, failures too.
# A sweep that fails still writes its table, and make then stops with the failure.
JOBS ?= 8
CORNER_BENCHES := slice inl ramp buffer_ac powerup streak trip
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
	$(call record,crossings,sweeps/crossings.toml trip ramp buffer_ac powerup streak overflow slice,,Figures at the crossings)

# Ramp buffer offset against its input level at 2.7 V on the slow process and at
# typical, nominal and with mismatch. The level table follows the corner table.
OFFSET_CORNERS := typ slow_cold slow_hot

buffer_offset: netlists
	@rm -rf build/buffer_offset && mkdir -p build/buffer_offset
	set -o pipefail; status=0; \
	signoff sim sweeps/buffer_offset.toml buffer_offset -j $(JOBS) --out build/buffer_offset/first 2>&1 | tee build/buffer_offset/sim.log || status=1; \
	tclsh scripts/corner_table.tcl -netlists "Every block of the bench (bias, ramp buffer, column and pixel) is simulated as its schematic." \
		"Ramp buffer offset against its input level" build/buffer_offset/sim.log \
		"signoff sim sweeps/buffer_offset.toml buffer_offset" build/buffer_offset/first/spec/values.csv > build/buffer_offset/table.rst || exit 1; \
	tclsh scripts/offset_levels.tcl build/buffer_offset/first/spec/buffer_offset $(OFFSET_CORNERS) >> build/buffer_offset/table.rst || status=1; \
	mv build/buffer_offset/table.rst doc/buffer_offset.rst; \
	exit $$status

# A slice run from a sweep configuration: its table, then the bench's own lines
# (each reference pair, both trims, the figures) at each corner. $(1) record,
# $(2) configuration, $(3) title, $(4) the bench's mode, $(5) corners (typ if empty)
define slice_record
	@rm -rf build/$(1) && mkdir -p build/$(1)
	set -o pipefail; status=0; \
	signoff sim $(2) slice --corner $(or $(5),typ) -j $(JOBS) --out build/$(1)/first 2>&1 | tee build/$(1)/sim.log || status=1; \
	tclsh scripts/corner_table.tcl "$(3)" build/$(1)/sim.log \
		"signoff sim $(2) slice --corner $(or $(5),typ)" build/$(1)/first/spec/values.csv > doc/$(1).rst || exit 1; \
	for corner in $(subst $(comma), ,$(or $(5),typ)); do \
	  printf '\nThe slice bench printed these lines at %s (benches/slice.tcl $(4))::\n\n' $$corner; \
	  grep -hE '^(pair at trim|[a-z_0-9]+ = )' build/$(1)/first/spec/slice/$$corner/command.log | sed 's/^/   /'; \
	done >> doc/$(1).rst; \
	exit $$status
endef

# The whole search on transistors at typical, with the model's search beside it
fullcal: netlists cosim pex
	$(call slice_record,fullcal,sweeps/fullcal.toml,Whole search on transistors at typical,whole)

# The image conversion with no photo charge at typical
dark: netlists cosim pex
	$(call slice_record,dark,sweeps/dark.toml,Dark image conversion at typical,dark)

# The whole slice in HDR mode at the three corners: the G measurement on
# transistors, a dim row and a bright row
hdr_slice: netlists cosim pex
	$(call slice_record,hdr_slice,sweeps/hdr_slice.toml,Whole slice in HDR mode at the three corners,hdr,typ$(comma)slow$(comma)fast)

# Reset kick on FD alone and on the merged node at the three corners, as built and
# with the reset line slowed to a 200 ns edge
kick: netlists
	@rm -rf build/kick && mkdir -p build/kick
	signoff sim sweeps/kick.toml kick --corner typ$(comma)slow$(comma)fast -j 3 --at merged=0$(comma)1 --out build/kick/built 2>&1 | tee build/kick/sim.log
	signoff sim sweeps/kick.toml kick --corner typ$(comma)slow$(comma)fast -j 3 --at merged=0$(comma)1 --at rrow=300k --at crow=200f --out build/kick/slow_line 2>&1 | tee -a build/kick/sim.log

# Noise estimate from .noise at typical, one ngspice run after another. The kit's
# own .spiceinit loads its OSDI models and finds its model files.
NOISE_BENCHES := rppd column ramp

noise: netlists pex
	@rm -rf build/noise && mkdir -p build/noise
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/noise/
	echo "set num_threads=1" >> build/noise/.spiceinit
	for bench in $(NOISE_BENCHES); do \
		(cd build/noise && ngspice -b ../../benches/noise_$$bench.sp >$$bench.log 2>&1) || { tail -20 build/noise/$$bench.log; exit 1; }; \
		grep -q "Total analysis time" build/noise/$$bench.log || { tail -20 build/noise/$$bench.log; exit 1; }; \
	done
	tclsh scripts/noise_report.tcl build/noise > build/noise/noise.rst
	mv build/noise/noise.rst doc/noise.rst

# Best-fit INL on the model over 1024 levels at the three corners, with its plot.
# The table is written even when a corner fails, and make then stops with the failure.
INL_LEVELS ?= 1024

inl: netlists pex
	@rm -rf build/inl && mkdir -p build/inl
	set -o pipefail; status=0; \
	INL_LEVELS=$(INL_LEVELS) signoff sim signoff/atrip.toml inl $(CORNERS) -j $(JOBS) --out build/inl/first 2>&1 | tee build/inl/sim.log || status=1; \
	tclsh scripts/corner_table.tcl "Best-fit INL on the model, $(INL_LEVELS) levels" build/inl/sim.log \
		"INL_LEVELS=$(INL_LEVELS) signoff sim signoff/atrip.toml inl $(CORNERS)" build/inl/first/spec/values.csv > doc/inl.rst || exit 1; \
	tclsh scripts/inl_plot.tcl build/inl/first/spec/inl doc/inl.png || exit 1; \
	exit $$status

# The model's fit at the three corners: parameters, residuals against the block runs, trim
model: netlists pex
	@rm -rf build/model && mkdir -p build/model
	set -o pipefail; status=0; \
	signoff sim sweeps/model.toml model $(CORNERS) -j $(JOBS) --out build/model/first 2>&1 | tee build/model/sim.log || status=1; \
	tclsh scripts/model_table.tcl build/model/first/spec/model "signoff sim sweeps/model.toml model $(CORNERS)" > doc/model.rst || exit 1; \
	exit $$status

# HDR on the model at the three corners: the fit with the HDR block runs, G and d,
# eight decades of photocurrent at T_INT = 4096 and 2048, the transfer curve and
# the dynamic range. The table is written even when a corner fails.
# The delay table is benches/hdr_delay.txt unless HDR_DELAY names another
hdr_model: netlists pex
	@rm -rf build/hdr_model && mkdir -p build/hdr_model
	set -o pipefail; status=0; \
	HDR_DELAY=$(HDR_DELAY) signoff sim sweeps/hdr_model.toml hdr_model $(CORNERS) -j $(JOBS) --out build/hdr_model/first 2>&1 | tee build/hdr_model/sim.log || status=1; \
	tclsh scripts/hdr_report.tcl build/hdr_model/first/spec/hdr_model "$(if $(HDR_DELAY),HDR_DELAY=$(HDR_DELAY) )signoff sim sweeps/hdr_model.toml hdr_model $(CORNERS)" > build/hdr_model/hdr_model.rst || exit 1; \
	mv build/hdr_model/hdr_model.rst doc/hdr_model.rst; \
	tclsh scripts/hdr_plot.tcl build/hdr_model/first/spec/hdr_model doc/hdr_transfer.png || exit 1; \
	exit $$status

# The d table of the HDR reconstruction, one for every corner and supply: the hdr
# deck at typ, slow and fast, and d = a + b sqrt(n) fitted on its d-fit columns.
# The deck's own figures at this step may rest on the old table, so its status is
# not the target's; the fit fails on any missing run.
hdr_delay: netlists pex
	@rm -rf build/hdr_delay && mkdir -p build/hdr_delay
	-signoff sim signoff/hdr.toml hdr $(CORNERS) -j 3 --out build/hdr_delay/runs >build/hdr_delay/sim.log 2>&1
	tclsh scripts/hdr_delay.tcl build/hdr_delay/runs/spec/hdr typ slow fast > build/hdr_delay/hdr_delay.txt
	mv build/hdr_delay/hdr_delay.txt benches/hdr_delay.txt

# HDR records: the whole slice in HDR mode at typical, and the model's sweep
hdr: hdr_slice hdr_model

# Datasheet plots from the record folders of make corners and make mc, and the
# drawn array through KLayout's Python module
PYTHON_EXE ?= python3
CORNERS_RECORD ?= build/corners/first
MC_RECORD ?= build/mismatch/first

plots: doc/dac_array.png
	tclsh scripts/plots.tcl $(CORNERS_RECORD) $(MC_RECORD)

doc/dac_array.png: build/layout/dac_array.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[2], 640, 400)' $< $@

# The logic bench's own record folder, which make logic does not leave
logic_record:
	signoff sim signoff/atrip.toml logic --out build/logic_record

# Results table of the datasheet from the record folders, each with the command that
# made it. A row held by no folder is written as not yet run.
RESULT_CONFIGS := signoff/atrip.limits.toml signoff/atrip.toml signoff/overflow.toml signoff/dac_array.toml signoff/hdr.toml
RESULT_RECORDS ?= \
	build/signoff/atrip "signoff run signoff/atrip.toml (make test)" \
	build/signoff/overflow "signoff run signoff/overflow.toml (make test)" \
	build/signoff/dac_array "signoff run signoff/dac_array.toml (make test)" \
	build/signoff/hdr "signoff run signoff/hdr.toml (make test)"

results:
	tclsh scripts/datasheet_table.tcl $(RESULT_CONFIGS) -- $(RESULT_RECORDS) > build/results.rst
	mv build/results.rst doc/results.rst

clean:
	rm -rf build

test: netlists cosim pex
	tclsh tests/run.tcl
