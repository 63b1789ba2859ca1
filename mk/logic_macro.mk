# Logic top hardened for the macro

OPENROAD      ?= openroad
FLOW_DIR      := $(BUILD)/flow
FLOW_RESULTS  := $(FLOW_DIR)/results/sky130hd/kea_logic/base
FLOW_FIGURES  := $(FLOW_DIR)/figures.txt
FLOW_INPUTS   := flow/run.py flow/config.mk flow/constraint.sdc flow/timing.tcl flow/pins.tcl flow/pdn.tcl flow/pin_metal.tcl \
                 $(RTL_SOURCES)
MACRO_DIR     := $(BUILD)/macro
MACRO_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
MACRO_PORTS   := clk rst_n enable listen wake_ack rx_data addr[7:0] \
                 bias_en precharge track clk_en ready idle wake_cpu cmd_valid cmd[7:0]
MACRO_VIEWS   := $(MACRO_DIR)/kea_logic.gds $(MACRO_DIR)/kea_logic.lef $(MACRO_DIR)/kea_logic.spice

.PHONY: logic-macro
all: logic-macro
logic-macro: $(MACRO_VIEWS)

# run the stock flow once
# An empty SIGNOFF_DIR sends the run to the build folder, even inside a bench.
$(FLOW_FIGURES): $(FLOW_INPUTS)
	@mkdir -p $(@D)
	SIGNOFF_DIR= $(PYTHON) flow/run.py > $@.part
	@cat $@.part
	mv $@.part $@

$(MACRO_DIR)/kea_logic.gds: $(FLOW_FIGURES)
	@mkdir -p $(@D)
	cp $(FLOW_RESULTS)/6_final.gds $@

# write the abstract and the full netlist from the routed database
$(MACRO_DIR)/kea_logic.lef $(MACRO_DIR)/kea_logic.v &: $(FLOW_FIGURES) flow/views.tcl
	@command -v $(OPENROAD) >/dev/null 2>&1 || { echo "error: $(OPENROAD) not found" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $(MACRO_DIR)/kea_logic.lef $(MACRO_DIR)/kea_logic.v
	VIEWS_ODB=$(FLOW_RESULTS)/6_final.odb VIEWS_LEF=$(MACRO_DIR)/kea_logic.lef VIEWS_VERILOG=$(MACRO_DIR)/kea_logic.v \
	    $(OPENROAD) -exit -no_init -no_splash flow/views.tcl > $(MACRO_DIR)/views.log 2>&1 || { cat $(MACRO_DIR)/views.log; exit 1; }
	@test -s $(MACRO_DIR)/kea_logic.lef && test -s $(MACRO_DIR)/kea_logic.v || { echo "error: views.tcl wrote no LEF or netlist" >&2; exit 1; }

$(MACRO_DIR)/kea_logic.spice: $(MACRO_DIR)/kea_logic.v tools/macro_netlist.py tools/cells_netlist.py
	$(PYTHON) tools/macro_netlist.py $< $(MACRO_KIT)/spice/sky130_fd_sc_hd.spice $(MACRO_KIT)/lef/sky130_fd_sc_hd.lef $@ \
	    --ports "$(MACRO_PORTS)"
