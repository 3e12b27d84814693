# Drawn core rules

MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
LVS_BUILD    := build/lvs
LAYOUT_SRC   := $(wildcard layout/*.tcl)
CORE_CELLS   := midrac_core midrac_opamp midrac_cmfb midrac_mdac

.PHONY: layout

# Build the GDS, the LVS schematic and the simulated netlist
layout: $(LAYOUT_BUILD)/midrac_core.gds $(LVS_BUILD)/midrac_core.spice $(LAYOUT_BUILD)/midrac_core.merged.spice

$(LAYOUT_BUILD) $(LVS_BUILD):
	mkdir -p $@

# Draw the core from source; Magic runs in the build folder, so its scratch files stay there.
# Clear the last build's cells first: Magic would load them as children of the new drawing.
$(LAYOUT_BUILD)/midrac_core.gds: $(LAYOUT_SRC) | $(LAYOUT_BUILD)
	rm -f $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null >core.log 2>&1 \
	  || { tail -20 core.log; exit 1; }
	test -s $@

# Drop the wire-load estimates: LVS refuses ideal capacitors, and the drawing replaces them
$(LVS_BUILD)/%.spice: analog/%.spice | $(LVS_BUILD)
	grep -v 'wire load estimate' $< >$@

# Core and its three blocks in one file, so that LVS takes these copies of the blocks
$(LVS_BUILD)/midrac_core.spice: $(CORE_CELLS:%=analog/%.spice) | $(LVS_BUILD)
	cat $^ | grep -v 'wire load estimate' >$@

# Extract the core with Magic through signoff (schematic net names), then merge its parallel
# fingers, which the simulations of every corner and sample run on
$(LAYOUT_BUILD)/midrac_core.merged.spice: $(LAYOUT_BUILD)/midrac_core.gds $(LVS_BUILD)/midrac_core.spice midrac/netlist.py
	signoff extract -D core_netlist= signoff/core.toml midrac_core
	$(PYTHON) -m midrac.netlist build/extracted/midrac_core.spice $@

# Picture of the core for the docs (KLayout's Python module, as $PYTHON_EXE has it)
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: $(LAYOUT_BUILD)/midrac_core.gds
	$(PYTHON_EXE) layout/png.py $< docs/core-layout.png
