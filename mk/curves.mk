# Datasheet curves from the model, outside CI (needs matplotlib)

CURVES_DIR := $(BUILD)/curves
CURVES_CORNERS := tt ss_cold ff_hot

.PHONY: curves
curves: $(addprefix $(CURVES_DIR)/,$(addsuffix /model.json,$(CURVES_CORNERS))) $(CURVES_DIR)/offset/values.csv
	$(PYTHON) tools/plot_curves.py --runs $(CURVES_DIR) --offset $(CURVES_DIR)/offset/values.csv --out doc/plots \
	    --label "model bench and offset run, signoff sim of commit $(RUN_COMMIT)"
	mv doc/plots/error_curves.csv doc/error_curves.csv
	mv doc/plots/frame_error_curves.csv doc/frame_error_curves.csv

# One model bench a corner, each on its own core
$(CURVES_DIR)/%/model.json: stim rtl layout
	rm -rf $(CURVES_DIR)/run_$*
	signoff sim signoff/kea_rail.toml model --corner $* --out $(CURVES_DIR)/run_$*
	mkdir -p $(@D)
	cp $(CURVES_DIR)/run_$*/spec/model/$*/model.json $@

# Mismatch run of the offset bench, 30 fixed-seed samples at tt
$(CURVES_DIR)/offset/values.csv: stim rtl layout
	rm -rf $(CURVES_DIR)/run_offset
	signoff sim signoff/kea_rail.toml offset --out $(CURVES_DIR)/run_offset
	mkdir -p $(@D)
	cp $(CURVES_DIR)/run_offset/spec/values.csv $@
