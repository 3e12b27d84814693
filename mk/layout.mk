# Drawn core of Midrac: layout/core.tcl run in Magic, and the core's LVS schematic.
# Included by the project's Makefile; everything is built into build/layout/ and build/lvs/.
#   make layout   build/layout/midrac_core.gds and build/lvs/midrac_core.spice

MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
LVS_BUILD    := build/lvs
LAYOUT_SRC   := $(wildcard layout/*.tcl)
CORE_CELLS   := midrac_core midrac_opamp midrac_cmfb midrac_mdac

.PHONY: layout

layout: $(LAYOUT_BUILD)/midrac_core.gds $(LVS_BUILD)/midrac_core.spice

$(LAYOUT_BUILD) $(LVS_BUILD):
	mkdir -p $@

# Draw the core from source; Magic runs in the build folder, so its scratch files stay there
$(LAYOUT_BUILD)/midrac_core.gds: $(LAYOUT_SRC) | $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null >core.log 2>&1 \
	  || { tail -20 core.log; exit 1; }
	test -s $@

# Drop the wire-load estimates: LVS refuses ideal capacitors, and the drawing replaces them
$(LVS_BUILD)/%.spice: analog/%.spice | $(LVS_BUILD)
	grep -v 'wire load estimate' $< >$@

# Core and its three blocks in one file, so that LVS takes these copies of the blocks
$(LVS_BUILD)/midrac_core.spice: $(CORE_CELLS:%=analog/%.spice) | $(LVS_BUILD)
	cat $^ | grep -v 'wire load estimate' >$@
