# ---- make core: the drawn core, its DRC (Magic and KLayout), LVS (netgen) and C extraction ----
# Included by the project's Makefile; alone: make -f layout/core.mk core. Every step fails loudly:
# a missing tool, report or count is an error, never a pass.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SET := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
KLAYOUT_DRC:= $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
LO         := build/layout
CORE_GDS   := $(LO)/fratail_core.gds
CORE_LVSN  := $(LO)/fratail_core_lvs.spice
PYTHON_EXE ?= python3

.PHONY: core core-layout core-drc-magic core-drc-klayout core-lvs core-pex core-plot

core: core-drc-magic core-drc-klayout core-lvs core-pex
	@v=$$(awk '/^VARTAP /{print $$2}' $(LO)/drc_magic/drc.log); \
	  if [ "$$v" = 0 ]; then echo "make core: DRC (Magic, KLayout), LVS and C extraction passed"; \
	  else echo "make core: KLayout DRC, LVS and C extraction passed; Magic DRC passed but for $$v licon.16 items on varactor channels (UNMET, tool)"; fi

core-layout: $(CORE_GDS)

$(CORE_GDS): layout/fratail_core.tcl
	@mkdir -p $(LO)
	rm -rf $(LO)/gen $(LO)/fratail_core.mag $@
	CORE_OUT=$(LO) $(MAGIC) layout/fratail_core.tcl > $(LO)/magic.log 2>&1
	@! grep -i "error" $(LO)/magic.log | grep -vi "out-of-date timestamp" || { echo "core: the layout script failed ($(LO)/magic.log)" >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "core: no $@" >&2; exit 1; }

# The schematic LVS reads: the xschem netlist less its wire-load estimates (Cw*), the varactors'
# VM written as m (the one multiplier LVS reads; ngspice gives both the same capacitance).
$(CORE_LVSN): build/fratail_core.spice
	@mkdir -p $(LO)
	@test -s $< || { echo "core: no $<" >&2; exit 1; }
	grep -v '^Cw' $< | sed -E 's/ VM=([0-9]+)/ m=\1/' > $@

# Alone (make -f layout/core.mk), the netlist comes from the project's Makefile; included by it,
# its own pattern rule makes it.
ifndef XSCHEMRC
build/fratail_core.spice: xschem/fratail_core.sch
	$(MAKE) -f Makefile build/fratail_core.spice
endif

# Magic's full rules on the GDS, in its own folder. Every error fails the step, except licon.16
# boxes that are exactly a varactor channel: the kit's Magic deck counts the varactor channel as an
# uncontacted tap (the kit's own cap_var_lvt cell, alone, gets one a finger; KLayout's deck passes
# it), so those are printed as unmet (the pending row 'tool:' in signoff/pending), never passed.
core-drc-magic: $(CORE_GDS)
	@rm -rf $(LO)/drc_magic && mkdir -p $(LO)/drc_magic
	GDS=$(abspath $(CORE_GDS)) $(MAGIC) layout/drc_magic.tcl > $(LO)/drc_magic/drc.log 2>&1
	@for k in DRCCOUNT VARTAP OTHER; do grep -q "^$$k [0-9]" $(LO)/drc_magic/drc.log \
	  || { echo "core: Magic DRC gave no $$k ($(LO)/drc_magic/drc.log)" >&2; exit 1; }; done
	@n=$$(awk '/^DRCCOUNT /{print $$2}' $(LO)/drc_magic/drc.log); \
	  v=$$(awk '/^VARTAP /{print $$2}' $(LO)/drc_magic/drc.log); \
	  o=$$(awk '/^OTHER /{print $$2}' $(LO)/drc_magic/drc.log); \
	  echo "Magic DRC (full): $$n errors, $$o of them failures, $$v licon.16 on varactor channels"; \
	  if [ "$$o" != 0 ] || [ $$((v + o)) != "$$n" ]; then grep '^WHY' $(LO)/drc_magic/drc.log >&2; exit 1; fi; \
	  if [ "$$v" != 0 ]; then echo "UNMET: Magic DRC licon.16 on $$v varactor channels (the kit deck's varactor-as-tap rule; KLayout passes them)"; fi

# The kit's KLayout deck (front end, back end, grid) on one thread; zero items.
core-drc-klayout: $(CORE_GDS)
	@rm -rf $(LO)/drc_klayout && mkdir -p $(LO)/drc_klayout
	klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $(CORE_GDS)) -rd top_cell=fratail_core \
	  -rd report=$(abspath $(LO))/drc_klayout/drc.lyrdb -rd feol=true -rd beol=true \
	  -rd offgrid=true -rd thr=1 > $(LO)/drc_klayout/klayout.log 2>&1
	@test -s $(LO)/drc_klayout/drc.lyrdb || { echo "core: KLayout wrote no report" >&2; exit 1; }
	@n=$$(grep -c '<item>' $(LO)/drc_klayout/drc.lyrdb); echo "KLayout DRC: $$n items"; \
	  if [ "$$n" != 0 ]; then echo "core: see $(LO)/drc_klayout/drc.lyrdb" >&2; exit 1; fi

# Magic extracts the flat layout; shorted dummies (all four terminals on one net) are dropped;
# Magic names a 0.35 um high-po resistor by its width, so the schematic's is renamed to match;
# netgen compares with the kit's setup. The result line must say the circuits match uniquely
# and no property error may stand.
core-lvs: $(CORE_GDS) $(CORE_LVSN)
	@rm -rf $(LO)/lvs && mkdir -p $(LO)/lvs/ext
	cd $(LO)/lvs && GDS=$(abspath $(CORE_GDS)) EXTDIR=ext $(MAGIC) $(abspath layout/extract_lvs.tcl) > extract.log 2>&1
	@test -s $(LO)/lvs/ext/fratail_core.spice || { echo "core: no extracted netlist" >&2; exit 1; }
	awk '!(/^X/ && $$2==$$3 && $$3==$$4 && $$4==$$5 && $$6 ~ /fet/)' $(LO)/lvs/ext/fratail_core.spice > $(LO)/lvs/layout.spice
	sed -E 's/sky130_fd_pr__res_high_po W=0\.35 /sky130_fd_pr__res_high_po_0p35 /' $(CORE_LVSN) > $(LO)/lvs/schematic.spice
	netgen -batch lvs "$(LO)/lvs/layout.spice fratail_core" "$(LO)/lvs/schematic.spice fratail_core" \
	  $(NETGEN_SET) $(LO)/lvs/lvs.out > $(LO)/lvs/netgen.log 2>&1
	@test -s $(LO)/lvs/lvs.out || { echo "core: netgen wrote no report" >&2; exit 1; }
	@tail -1 $(LO)/lvs/lvs.out
	@grep -q 'Final result: Circuits match uniquely.' $(LO)/lvs/lvs.out && ! grep -q 'Property errors were found' $(LO)/lvs/lvs.out \
	  || { echo "core: LVS failed, see $(LO)/lvs/lvs.out" >&2; exit 1; }

# The netlist the sign-off simulates (capacitance only): signoff's own extraction.
core-pex: $(CORE_GDS) $(CORE_LVSN)
	signoff extract signoff/fratail_core.toml fratail_core
	@test -s build/extracted/fratail_core.spice || { echo "core: no build/extracted/fratail_core.spice" >&2; exit 1; }

core-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_core.py $(CORE_GDS) doc/fratail_core_layout.png
