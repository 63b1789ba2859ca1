# Datasheet plots, outside CI (needs matplotlib)

.PHONY: plots
plots: stim rtl layout
	signoff sim signoff/kea_rail.toml link --corner ss_cold --out $(BUILD)/plots
	$(PYTHON) tools/plot_link.py $(BUILD)/plots/spec/link/ss_cold/link.dat $(BUILD)/stim/prbs7.json \
	    doc/plots/link_ss_cold.png --title "link at ss_cold, extracted core (signoff sim of commit $$(git rev-parse --short HEAD))"
