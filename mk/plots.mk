# Datasheet plots, outside CI (needs matplotlib)

.PHONY: plots
plots: stim rtl layout
	signoff sim signoff/kea_rail.toml link --corner ss_cold --out $(BUILD)/plots
	$(PYTHON) tools/plot_link.py $(BUILD)/plots/spec/link/ss_cold/link.dat $(BUILD)/stim/prbs7.json \
	    doc/plots/link_ss_cold.png --title "link at ss_cold, four analog blocks extracted (signoff sim of commit $(RUN_COMMIT))"
	signoff sim signoff/kea_rail.toml wake --corner ss_cold --out $(BUILD)/plots_wake
	$(PYTHON) tools/plot_wake.py $(BUILD)/plots_wake/spec/wake/ss_cold/wake.dat $(BUILD)/stim/prbs7.json \
	    doc/plots/wake_ss_cold.png \
	    --first-bit-us $$(awk '$$1 == "first_bit_us" {print $$3}' $(BUILD)/plots_wake/spec/wake/ss_cold/post.log) \
	    --title "wake-up at ss_cold, droop from enable, four analog blocks extracted (signoff sim of commit $(RUN_COMMIT))"
