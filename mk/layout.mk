# Drawn blocks

MAGIC    ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS   := core level_shifter baseline_tracker bias_mirror
DRAWN    := $(filter $(BLOCKS),$(patsubst layout/%.py,%,$(wildcard layout/*.py)))
GDS      := $(DRAWN:%=$(BUILD)/gds/%.gds)

.PHONY: layout layout-plot
all: layout
RECEIVER := $(BUILD)/gds/receiver.gds
layout: $(GDS) $(RECEIVER)

.PRECIOUS: $(BUILD)/layout/%/.done

# device bodies from the kit's generators, one folder a block
$(BUILD)/layout/%/.done: layout/%_bodies.tcl layout/body.tcl
	@mkdir -p $(@D)
	@rm -f $(@D)/kr_*.gds
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/$*_bodies.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@grep '^devices:' $(@D)/magic.log
	@touch $@

$(BUILD)/gds/%.gds: layout/%.py layout/common.py $(BUILD)/layout/%/.done
	$(PYTHON) layout/$*.py --devices $(BUILD)/layout/$* --out $@

# receiver from the leaves' own GDS and the kit's cells
$(RECEIVER): layout/receiver.py layout/common.py $(GDS)
	$(PYTHON) layout/receiver.py --leaves $(BUILD)/gds --out $@

# pictures for the datasheet, outside CI
layout-plot: $(GDS) $(RECEIVER)
	$(PYTHON_EXE) layout/plot.py doc/plots/layout.png $(foreach b,bias_mirror level_shifter baseline_tracker core,$(BUILD)/gds/$(b).gds)
	$(PYTHON_EXE) layout/plot.py --scale 4 doc/plots/receiver.png $(RECEIVER)

# matched nets of the extracted core, outside CI
.PHONY: core-match
core-match: $(BUILD)/gds/core.gds
	signoff extract signoff/core.toml core
	$(PYTHON) tools/net_caps.py $(BUILD)/extracted/core.spice --pair outp outn --pair xrestore_a xrestore_b \
	    --pair ls_out baseline --to outp outn xextract_tail --to xrestore_a xrestore_b clk_gated \
	    --to xrestore_a xrestore_b vbn --to xrestore_m xrestore_out vbn --to xrestore_out_n rx vbn \
	    --to outp outn vbn --to ls_out baseline vbn --net vbn

# matched inputs and their neighbours in the extracted receiver, outside CI
.PHONY: receiver-match
receiver-match: $(RECEIVER)
	signoff extract signoff/receiver.toml receiver
	$(PYTHON) tools/net_caps.py $(BUILD)/extracted/receiver.spice --pair ls_out baseline \
	    $(foreach n,clk clk_seq clk_gated enable clk_en clk_en_i bias_en bias_en_i precharge precharge_i track track_i rx rx_data,--to ls_out baseline $(n)) \
	    --net ls_out --net baseline --net vbn
