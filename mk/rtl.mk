# Logic top RTL for d_cosim

IVERILOG ?= iverilog
RTL_VVP  := $(BUILD)/rtl/kea_logic.vvp
RTL_SOURCES := rtl/clock_gate.sv rtl/sequencer.sv rtl/correlator.sv rtl/kea_logic.sv

.PHONY: rtl
all: rtl
rtl: $(RTL_VVP)

# compile for ngspice's ivlng
# Its libvvp is Icarus 13 and refuses a .vvp from any other version, so the
# version is checked here rather than at the first bench.
$(RTL_VVP): $(RTL_SOURCES)
	@command -v $(IVERILOG) >/dev/null 2>&1 || { echo "error: $(IVERILOG) not found, Icarus Verilog 13 is needed for the logic" >&2; exit 1; }
	@$(IVERILOG) -V 2>/dev/null | head -n 1 | grep -q 'version 13\.' || { echo "error: $(IVERILOG) is not Icarus Verilog 13 ($$($(IVERILOG) -V 2>/dev/null | head -n 1))" >&2; exit 1; }
	@mkdir -p $(@D)
	@echo "iverilog $^ -> $@"
	$(IVERILOG) -g2012 -Wall -s kea_logic -o $@ $^
