# kea-rail build

PYTHON ?= python3
BUILD  := build

.PHONY: all tables test clean
all:

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD)
