# Logic top through the stock flow

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export PLATFORM    = sky130hd
export DESIGN_NAME = kea_logic

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/kea_logic.sv \
                            $(PROJECT_ROOT)/rtl/sequencer.sv \
                            $(PROJECT_ROOT)/rtl/correlator.sv \
                            $(PROJECT_ROOT)/rtl/clock_gate.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The slow view (1.44 V) lies below the 1.48 V that the rail droops to at
# ss_cold, and the fast view (1.95 V, -40 C) above the ff_hot supply.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The cells take 56% of the core of a 100 um die, so the placer's target
# density lies above that.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 5.52 5.44 94.3 92.48
export PLACE_DENSITY = 0.65

# pins and power grid
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
export PDN_TCL        = $(PROJECT_ROOT)/flow/pdn.tcl
export PRE_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/pin_metal.tcl
export PWR_NETS_VOLTAGES = vccd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Signals stop at metal4 too, below the chip's metal5 grid.
export MAX_ROUTING_LAYER = met4

# Magic finds a poly contact with too little poly overlap (licon.8a) in the
# kit's a2111oi_0 once the layout is flattened, so the flow does not use it.
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0

# The delay gates leak about 47 nA each in the kit's ss model at -40 C,
# whatever their input, which would come on top of the logic's power-down
# current; hold repair takes buffers instead.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 \
                         sky130_fd_sc_hd__dlygate4sd3_1

# Left to choose, the placer buffers the ports with a 1.5 ns delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# clock tree
# Every buffer on clk toggles on every cycle while the macro is awake, and at
# 20 MHz the clock needs no strong ones. The tree is built on clk alone, from
# the kit's clkbuf_2, in one cluster, with no dummy load and no chain that
# balances the three flip-flops on clk against the clock gates' delay; each
# clock gate drives its group of at most 23 registers itself, and hold repair
# covers the skew between them.
export CTS_ARGS = -clk_nets clk -no_insertion_delay -sink_clustering_enable -dont_use_dummy_load \
                  -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
                  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 \
                  -sink_clustering_buffer sky130_fd_sc_hd__clkbuf_2

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 17
