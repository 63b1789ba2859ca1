# Sizing tables

.PHONY: tables
tables:
	$(PYTHON) tools/tables.py --out doc/tables --work $(BUILD)/tables
