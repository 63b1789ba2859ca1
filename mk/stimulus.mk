# PRBS7 and frame stimulus

STIM_DIR := $(BUILD)/stim

.PHONY: stim test-cases
all: stim

STIM_FILES := $(addprefix $(STIM_DIR)/,tx_data.spice prbs7.json frames.spice frames.json)

stim: $(STIM_FILES)

$(STIM_FILES) &: kea_rail/stimulus.py kea_rail/frame.py
	$(PYTHON) -m kea_rail.stimulus --out $(STIM_DIR)

# Rewrite the committed eye counter waveforms after a stimulus change
test-cases:
	$(PYTHON) tests/cases/make_cases.py
