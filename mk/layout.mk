# Drawn block rules

MAGIC        ?= magic
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
LVS_BUILD    := build/lvs
LAYOUT_SRC   := $(wildcard layout/*.tcl)

# Drawn blocks: layout/BLOCK.tcl draws midrac_BLOCK, signoff/BLOCK.toml signs it off
BLOCKS := core subadc clkgen bias
# Cells of each block's LVS copy, the drawn cell first
core_CELLS   := midrac_core midrac_opamp midrac_cmfb midrac_mdac
subadc_CELLS := midrac_subadc midrac_comp midrac_dacsel
clkgen_CELLS := midrac_clkgen midrac_clkgen_drv midrac_clkgen_inv midrac_clkgen_invlvt \
                midrac_clkgen_nand2 midrac_clkgen_nor2
bias_CELLS   := midrac_bias

.PHONY: layout layout-png

# Build each block's GDS, LVS schematic and simulated netlist
layout: $(foreach b,$(BLOCKS),$(LAYOUT_BUILD)/midrac_$(b).gds $(LVS_BUILD)/midrac_$(b).spice \
                              $(LAYOUT_BUILD)/midrac_$(b).merged.spice)

$(LVS_BUILD):
	mkdir -p $@

# Draw a block from source in a folder of its own, so that its scratch cells stay there.
# Clear the last build's cells first: Magic would load them as children of the new drawing.
$(LAYOUT_BUILD)/midrac_%.gds: layout/%.tcl $(LAYOUT_SRC)
	rm -rf $(LAYOUT_BUILD)/$* && mkdir -p $(LAYOUT_BUILD)/$*
	cd $(LAYOUT_BUILD)/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	mv $(LAYOUT_BUILD)/$*/midrac_$*.gds $@

# Drop the wire-load estimates: LVS refuses ideal capacitors, and the drawing replaces them.
# The block and the cells inside it go in one file, so that LVS takes these copies.
.SECONDEXPANSION:
$(LVS_BUILD)/midrac_%.spice: $$(addprefix analog/,$$(addsuffix .spice,$$($$*_CELLS))) | $(LVS_BUILD)
	cat $^ | grep -v 'wire load estimate' >$@

# Extract a block with Magic through signoff (schematic net names), then merge its parallel
# fingers, which the simulations of every corner and sample run on
$(LAYOUT_BUILD)/midrac_%.merged.spice: $(LAYOUT_BUILD)/midrac_%.gds $(LVS_BUILD)/midrac_%.spice midrac/netlist.py
	signoff extract -D $*_netlist= signoff/$*.toml midrac_$*
	$(PYTHON) -m midrac.netlist build/extracted/midrac_$*.spice $@

# Pictures of the drawn blocks for the docs (KLayout's Python module, as $PYTHON_EXE has it)
PYTHON_EXE ?= python3
layout-png: $(BLOCKS:%=$(LAYOUT_BUILD)/midrac_%.gds)
	for b in $(BLOCKS); do $(PYTHON_EXE) layout/png.py $(LAYOUT_BUILD)/midrac_$$b.gds docs/$$b-layout.png; done
