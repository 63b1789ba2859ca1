# Logic top as kit cells for the power-down bench

YOSYS       ?= yosys
KIT_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SYNTH_LIB   := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE   := $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice
SYNTH_DIR   := $(BUILD)/synth
SYNTH_RTL   := $(RTL_SOURCES)
SYNTH_JSON  := $(SYNTH_DIR)/kea_logic.json
SYNTH_CELLS := $(SYNTH_DIR)/kea_logic_cells.spice

# The lpflow cells belong to other power domains and the probe cells to debug.
SYNTH_DONT_USE := -dont_use *lpflow* -dont_use *probe*

# read, map to the kit, tie constants to conb, keep the Liberty views for pin directions
SYNTH_SCRIPT := read_slang $(SYNTH_RTL) --top kea_logic; \
	synth -top kea_logic -flatten; \
	dfflibmap $(SYNTH_DONT_USE) -liberty $(SYNTH_LIB); \
	abc $(SYNTH_DONT_USE) -liberty $(SYNTH_LIB); \
	hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	splitnets -ports; \
	opt_clean -purge; \
	read_liberty -lib $(SYNTH_LIB); \
	check -assert; \
	stat -liberty $(SYNTH_LIB); \
	write_json $(SYNTH_JSON).part

.PHONY: synth
all: synth
synth: $(SYNTH_CELLS)

# synthesise
# abc stalls with a long TMPDIR, so yosys gets /tmp.
$(SYNTH_JSON): $(SYNTH_RTL) mk/synth.mk
	@command -v $(YOSYS) >/dev/null 2>&1 || { echo "error: $(YOSYS) not found, yosys is needed to synthesise the logic" >&2; exit 1; }
	@test -f "$(SYNTH_LIB)" || { echo "error: no Liberty at '$(SYNTH_LIB)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	@echo "yosys $(SYNTH_RTL) -> $@"
	TMPDIR=/tmp $(YOSYS) -q -l $(SYNTH_DIR)/yosys.log -p '$(SYNTH_SCRIPT)'
	mv $@.part $@

# write the kit-cell subcircuit
$(SYNTH_CELLS): $(SYNTH_JSON) tools/cells_netlist.py
	@test -f "$(KIT_SPICE)" || { echo "error: no cell SPICE at '$(KIT_SPICE)', check PDK_ROOT" >&2; exit 1; }
	$(PYTHON) tools/cells_netlist.py $(SYNTH_JSON) $(KIT_SPICE) $@ --top kea_logic --name kea_logic_cells
