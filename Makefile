# kea-rail build

PYTHON ?= python3
BUILD  := build

.PHONY: all test clean
all:

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD)

test:
	$(PYTHON) -m pytest -q tests
