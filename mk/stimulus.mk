# PRBS7 stimulus

STIM_DIR := $(BUILD)/stim

.PHONY: stim test-cases
all: stim

stim: $(STIM_DIR)/tx_data.spice $(STIM_DIR)/prbs7.json

$(STIM_DIR)/tx_data.spice $(STIM_DIR)/prbs7.json &: kea_rail/stimulus.py
	$(PYTHON) -m kea_rail.stimulus --out $(STIM_DIR)

# Rewrite the committed eye counter waveforms after a stimulus change
test-cases:
	$(PYTHON) tests/cases/make_cases.py
