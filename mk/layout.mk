LAYOUT       := build/layout
LAYOUT_LEAVES := ptat_bias const_bias startup ring_stage ring_bias
LAYOUT_LEVELS := spice/ring5.sp spice/ring11.sp spice/anotherm_core.sp
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-netlist

layout: $(LAYOUT)/anotherm_core.mag layout-netlist

layout-netlist: $(LAYOUT)/anotherm_core.spice

$(LAYOUT)/anotherm_core.mag: layout/anotherm_core.tcl
	@test -d $(PDK_ROOT)/$(PDK)/libs.tech/magic || { echo "layout: no $(PDK) kit under $(PDK_ROOT)"; exit 1; }
	@command -v magic >/dev/null || { echo "layout: magic is not installed"; exit 1; }
	@mkdir -p $(@D)
	@# the generator names its cells by their parameters, and Magic reads a
	@# stale file of that name rather than the one just generated
	rm -f $(@D)/*.mag
	$(MAGIC) $< </dev/null

# the drawn cell has no estimated wire loads, so every ideal capacitor
# (CW*, C1 and the like) and every .include is dropped
$(LAYOUT)/%.spice: $(NETLIST)/%.spice
	@mkdir -p $(@D)
	grep -v -i -E '^(c|\.include)' $< > $@

$(LAYOUT)/anotherm_core.spice: $(LAYOUT_LEAVES:%=$(NETLIST)/%.spice) $(LAYOUT_LEVELS)
	@mkdir -p $(@D)
	cat $^ | grep -v -i -E '^(c|\.include)' > $@

# plot of the drawn core for the documents; signoff extract writes the GDS
.PHONY: layout-png
layout-png: layout
	signoff extract signoff/anotherm_core.toml anotherm_core
	$(PYTHON_EXE) doc/plots/layout_png.py build/extracted/anotherm_core.gds doc/layout.png
