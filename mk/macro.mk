# Macro top

MACRO_GDS := $(BUILD)/gds/kea_rail.gds
MACRO_LEF := $(BUILD)/lef/kea_rail.lef
LOGIC_BLOCK := $(BUILD)/macro/kea_logic

.PHONY: macro macro-link
all: macro
macro: $(MACRO_GDS)

# place the receiver and the routed logic top, and write the abstract
$(MACRO_GDS) $(MACRO_LEF) &: layout/kea_rail.py layout/macro_lef.py layout/common.py \
    $(BUILD)/gds/receiver.gds $(LOGIC_BLOCK).gds $(LOGIC_BLOCK).lef $(LOGIC_BLOCK).spice \
    spice/kea_rail.spice spice/receiver.spice
	$(PYTHON) layout/kea_rail.py --receiver $(BUILD)/gds/receiver.gds --logic $(LOGIC_BLOCK).gds \
	    --logic-lef $(LOGIC_BLOCK).lef --schematic spice/kea_rail.spice --out $(MACRO_GDS) --lef $(MACRO_LEF)

# the link's whole pattern on the whole extraction, at the typical corner, outside CI
macro-link: $(MACRO_GDS) stim
	signoff sim signoff/macro.toml macro_link --corner tt --out $(BUILD)/macro_link

# picture of the macro for the datasheet, outside CI
.PHONY: macro-plot
macro-plot: $(MACRO_GDS)
	$(PYTHON_EXE) layout/plot.py --scale 3.5 doc/plots/macro.png $(MACRO_GDS)
