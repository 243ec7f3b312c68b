# fratail: 2.4 GHz LC VCO hard macro on SKY130.
# Everyday commands: `make typ` and `make check` (see README.md).

SHELL      := /bin/bash
# the kit and the stock OpenROAD flow where this machine has them, unless the environment names
# others; exported, so that the sign-off's benches (the flow bench) see them
PDK_ROOT   ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := fratail_core fratail_bias fratail_buf
NETLISTS   := $(CELLS:%=build/%.spice)
CONFIG     := signoff/fratail.toml
CORNER     ?= tt
CODES      := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
# xschem needs a ~/.xschem folder (without one some runs exit 1 with no netlist), so it runs
# with a HOME of its own under build/; CI runs with an empty HOME.
XHOME      := build/xhome

.PHONY: all netlist seq-cosim typ corners mc pnoise test check core core-post model seq flow datasheet clean

all: netlist

# ---- views ----------------------------------------------------------------------------------
# Leaf cells' SPICE from xschem, the device-stress probes that the wake bench includes, and the
# sequencer's RTL compiled for d_cosim.
netlist: $(NETLISTS) build/stress/vco.inc seq-cosim

# What the sign-off reads: the netlists, the drawn core's GDS with the schematic its LVS reads
# (layout/core.mk), and the core's extraction with its parallel fingers merged, which every
# bench simulates (signoff's own extraction, one instance a finger, ran about seven times
# slower).
CORE_EXT   := build/extracted/fratail_core_merged.spice
# The Verilog-A model compiled by OpenVAF: signoff loads it into every ngspice run ([spice] osdi).
MODEL_OSDI := build/model/fratail_vco.osdi
VIEWS      := netlist build/layout/fratail_core.gds build/layout/fratail_core_lvs.spice $(CORE_EXT) $(MODEL_OSDI)

$(CORE_EXT): build/layout/fratail_core.gds build/layout/fratail_core_lvs.spice layout/merge_parallel.tcl
	signoff extract signoff/fratail_core.toml fratail_core
	tclsh layout/merge_parallel.tcl build/extracted/fratail_core.spice $@

$(MODEL_OSDI): model/fratail_vco.va
	@mkdir -p build/model
	openvaf $< -o $@

build/%.spice: xschem/%.sch
	@mkdir -p build $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

build/stress/vco.inc: $(NETLISTS) spice/fratail.spice spice/fratail_ind.spice scripts/stress_probes.tcl
	@mkdir -p build/stress
	tclsh scripts/stress_probes.tcl fratail_vco $@ $(NETLISTS) spice/fratail.spice spice/fratail_ind.spice

seq-cosim: build/seq/fratail_seq_sim.vvp

build/seq/fratail_seq_sim.vvp: rtl/fratail_seq.sv rtl/fratail_seq_sim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/fratail_seq_sim.sv rtl/fratail_seq.sv

# ---- designers' commands ----------------------------------------------------------------------
# Wake the whole macro from PD at tt for each of the 16 bank codes; a row per code.
# A missed row does not stop the table; a run that printed no figure does (typ_table.tcl).
typ: $(VIEWS)
	-signoff sim $(CONFIG) wake --corner tt --samples 0 --at code=$(CODES) --out build/signoff/typ
	tclsh scripts/typ_table.tcl build/signoff/typ

# Every bench at every corner of its rows, mismatch rows left out, on the schematics (the
# core's too).
BENCHES    := tune wake pd sequences stability pnoise model
corners: $(VIEWS)
	signoff sim $(CONFIG) $(BENCHES) --samples 0 --schematic --out build/signoff/corners

# The mismatch rows alone (wake at tt code 8, pd at ff_hot codes 0 and 15).
mc: $(VIEWS)
	signoff sim $(CONFIG) wake pd --out build/signoff/mc

# The same benches on the drawn core's extraction (make core draws, checks and extracts it).
core-post: netlist core
	signoff sim $(CONFIG) $(BENCHES) --samples 0 --out build/signoff/core-post

pnoise: $(VIEWS)
	signoff sim $(CONFIG) pnoise --corner $(CORNER) --out build/signoff/pnoise-$(CORNER)

# The Verilog-A model against the transistors at CORNER: its parameters fitted there, five VTUNE
# points at the code nearest 2440 MHz, and every code's model curve (model_curves.txt in the run's
# folder).
model: $(VIEWS)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)

test: netlist $(MODEL_OSDI)
	tclsh tests/all.tcl

# What CI runs (.ci/run): the tcltest cases (a failure not on tests/known-misses stops it), the
# whole sign-off, the drawn core's own, the gate-level sequencer's and the crossings' (each one's
# last line is the verdict; only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 when all that
# failed is on signoff/pending), and the pending list.
check: $(VIEWS)
	set -o pipefail; tclsh tests/all.tcl 2>&1 | tee build/tests.log || true
	tclsh scripts/known_misses.tcl build/tests.log tests/known-misses
	@# the drawn core's configuration (a few short runs) beside the macro's, whose last run is long;
	@# it holds the [[rebuilt]] check of the sequencer's gate-level view, which sign-off judges as
	@# the run starts, so it runs after the flow (make flow, about a minute on one core) has built
	@# the view (the script itself, not a recursive make, which make -n would run)
	@# beside them from the start, the gate-level sequencer's configuration (two long runs) and then
	@# the crossings' (the tune bench at three corners)
	set -o pipefail; { tclsh flow/run.tcl > build/flow.log 2>&1; \
	  signoff run signoff/fratail_core.toml; } > build/signoff_core.log 2>&1 & core=$$!; \
	  { signoff run signoff/fratail_gl.toml > build/signoff_gl.log 2>&1; glrc=$$?; \
	  signoff run signoff/fratail_cross.toml > build/signoff_cross.log 2>&1; crossrc=$$?; \
	  test $$glrc -eq 0 -a $$crossrc -eq 0; } & side=$$!; \
	  signoff run $(CONFIG) 2>&1 | tee build/signoff.log; main=$$?; \
	  wait $$core; corerc=$$?; wait $$side; siderc=$$?; \
	  cat build/flow.log build/signoff_core.log build/signoff_gl.log build/signoff_cross.log; \
	  test $$main -eq 0 -a $$corerc -eq 0 -a $$siderc -eq 0
	@echo "== signoff/pending"; cat signoff/pending

# ---- the drawn core: make core (layout/core.mk) -------------------------------------------------
include layout/core.mk

# ---- the sequencer: make seq, make flow ---------------------------------------------------------
# Its self-checking bench and reset test in Icarus, then its OpenROAD flow (doc/sequencer.md).
seq:
	tclsh scripts/seq.tcl
	tclsh flow/run.tcl

# The kit's stock ORFS flow on rtl/fratail_seq.sv (flow/config.mk), in build/flow; prints its
# violations and slacks and writes build/flow/fratail_seq_gl.spice, the gate-level view that
# spice/fratail_seq_gl.spice must equal (cp it there after a change). NUM_CORES=2 make flow
# gives it two threads; it takes about 70 s either way.
flow:
	tclsh flow/run.tcl

# ---- the datasheet: make datasheet RUN=folder NAME="run name" -----------------------------------
# RUN: one run's macro sign-off folder (its drawn core's sign-off beside it); NAME: that run's name.
# Plots with gnuplot (Debian's gnuplot-nox).
RUN ?= build/signoff/fratail
datasheet:
	@test -n "$(NAME)" || { echo "make datasheet: give NAME=\"the run's name\" (RUN=$(RUN))" >&2; exit 1; }
	tclsh scripts/datasheet.tcl $(RUN) "$(NAME)"

clean:
	rm -rf build
