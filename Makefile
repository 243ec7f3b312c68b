# fratail: 2.4 GHz LC VCO hard macro on SKY130.
# `make typ` and `make check` are the two everyday commands; see README.md.

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := fratail_core fratail_bias fratail_buf
NETLISTS   := $(CELLS:%=build/%.spice)
# xschem needs a ~/.xschem folder (some runs exit 1 with no netlist without it), so it runs
# with a HOME of its own under build/.
XHOME      := build/xhome

.PHONY: netlist
netlist: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(XHOME)/.xschem
	HOME=$(abspath $(XHOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
