# Layout core

MAGIC       ?= magic
MAGIC_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DEVICE_DIR  := $(BUILD)/layout/devices
CORE_GDS    := $(BUILD)/gds/core.gds

.PHONY: layout layout-plot
all: layout
layout: $(CORE_GDS)

# device bodies from the kit's generators
$(DEVICE_DIR)/.done: layout/devices.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/devices.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep '^devices:' $(@D)/magic.log
	@touch $@

$(CORE_GDS): layout/core.py $(DEVICE_DIR)/.done
	$(PYTHON) layout/core.py --devices $(DEVICE_DIR) --out $@

# picture for the notes, outside CI
layout-plot: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) doc/plots/core_layout.png
