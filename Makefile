# kea-rail build

PYTHON ?= python3
BUILD  := build
# the commit that runs outside CI start from, read once when make starts
RUN_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD || echo ' with uncommitted changes')

.PHONY: all test clean
all:

# the RTL list first, which other parts read as they are included
include mk/rtl.mk
include $(filter-out mk/rtl.mk,$(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)

test:
	$(PYTHON) -m pytest -q tests
