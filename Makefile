# ----------------------------------------------------------------------------
# Makefile   netlists, controller synthesis and tests
# ----------------------------------------------------------------------------

SHELL   := bash
BUILD   := build
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))

export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A

.PHONY: all netlists
all: netlists

netlists: $(LEAVES:%=$(BUILD)/xschem/%.spice)

# Leaf netlists
# The top cell is written as a real .subckt so that benches can include it.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@
