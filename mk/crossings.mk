# Crossing runs, outside CI

CROSSINGS_CONFIG := crossings/kea_rail.toml
CROSSINGS_DIR    := $(BUILD)/crossings
CROSSINGS_JOBS   ?= 4

# benches and the corner and rail of each crossing
CROSSINGS_BLOCKS   := bias_mirror level_shifter extractor restorer tracker headroom disturb powerdown powerdown_entry wake
CROSSINGS_BLOCK_AT := ff_hot_low:1.7 ff_hot_low:1.48 ss_hot:1.48 ss_cold_passives_low:1.7 ff_hot_passives_high:1.9
CROSSINGS_LINK_AT  := ff_hot_low:1.7 ss_hot:1.7 ss_cold_passives_low:1.7 ff_hot_passives_high:1.9
CROSSINGS_SAMPLES  := 10

# folders whose state the runs depend on
CROSSINGS_SOURCES := spice tb signoff crossings kea_rail rtl mk Makefile

# Hash the uncommitted edits too, because a file edited again mid-run keeps its
# status letter and would otherwise go unseen.
crossing_tree_state = { git status --short -- $(CROSSINGS_SOURCES); git diff HEAD -- $(CROSSINGS_SOURCES) | sha1sum; }

crossing_corner = $(word 1,$(subst :, ,$(1)))
crossing_vdd    = $(word 2,$(subst :, ,$(1)))
crossing_folder = $(call crossing_corner,$(1))_$(subst .,v,$(call crossing_vdd,$(1)))

# Start the long link runs first, so the short block runs fill the other cores.
CROSSINGS_CASES := $(foreach at,$(CROSSINGS_LINK_AT),crossing/$(call crossing_folder,$(at))/link) \
                   $(foreach at,$(CROSSINGS_BLOCK_AT),$(foreach bench,$(CROSSINGS_BLOCKS),crossing/$(call crossing_folder,$(at))/$(bench)))
CROSSINGS_MISMATCH := crossing/ss_cold_mismatch/link
CROSSINGS_COUNT    := $(words $(CROSSINGS_CASES) $(CROSSINGS_MISMATCH))

# Run one case into its own folder and report its end
# $(1) case, $(2) folder, $(3) bench, $(4) signoff sim options, $(5) cores
# Every case runs even after a miss, so its failure is written down and the
# whole target fails at the end rather than at the first missed row.
define crossing_run
	@echo "$(1): started"
	@mkdir -p $(CROSSINGS_DIR)/$(2)
	@echo "signoff sim $(CROSSINGS_CONFIG) $(3) $(4) -j $(5) --out $(CROSSINGS_DIR)/$(2)/$(3)" > $(CROSSINGS_DIR)/$(2)/$(3).cmd
	@signoff sim $(CROSSINGS_CONFIG) $(3) $(4) -j $(5) --out $(CROSSINGS_DIR)/$(2)/$(3) \
	    > $(CROSSINGS_DIR)/$(2)/$(3).log 2>&1; \
	status=$$?; \
	sed 's|^|$(1): |' $(CROSSINGS_DIR)/$(2)/$(3).log; \
	if [ $$status -eq 0 ]; then verdict="every row met"; \
	else verdict="FAILED (signoff sim exit $$status)"; echo "$(1)" >> $(CROSSINGS_DIR)/failed; fi; \
	echo "$(1)" >> $(CROSSINGS_DIR)/finished; \
	echo "$(1): $$verdict, $$(wc -l < $(CROSSINGS_DIR)/finished) of $(CROSSINGS_COUNT) cases done"
endef

define crossing_case
crossing/$(call crossing_folder,$(1))/$(2):
	$$(call crossing_run,$$@,$(call crossing_folder,$(1)),$(2),--corner $(call crossing_corner,$(1)) --at vdd=$(call crossing_vdd,$(1)) --samples 0,1)
endef

$(foreach at,$(CROSSINGS_BLOCK_AT),$(foreach bench,$(CROSSINGS_BLOCKS),$(eval $(call crossing_case,$(at),$(bench)))))
$(foreach at,$(CROSSINGS_LINK_AT),$(eval $(call crossing_case,$(at),link)))

# The mismatch case runs alone on every allowed core, after the others.
$(CROSSINGS_MISMATCH):
	$(call crossing_run,$@,ss_cold_mismatch,link,--corner ss_cold --samples $(CROSSINGS_SAMPLES),$(CROSSINGS_JOBS))

.PHONY: crossings crossing-cases $(CROSSINGS_CASES) $(CROSSINGS_MISMATCH)
crossing-cases: $(CROSSINGS_CASES)

crossings: stim rtl layout
	@rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	@touch $(CROSSINGS_DIR)/finished
	@git rev-parse --short HEAD > $(CROSSINGS_DIR)/commit
	@$(crossing_tree_state) > $(CROSSINGS_DIR)/changes
	@echo "crossings of commit $$(cat $(CROSSINGS_DIR)/commit), $(CROSSINGS_COUNT) cases on $(CROSSINGS_JOBS) cores into $(CROSSINGS_DIR)"
	@if [ $$(wc -l < $(CROSSINGS_DIR)/changes) -gt 1 ]; then echo "uncommitted changes under the simulated folders:"; head -n -1 $(CROSSINGS_DIR)/changes; fi

	@status=0; \
	$(MAKE) --no-print-directory -k -j $(CROSSINGS_JOBS) crossing-cases || status=1; \
	$(MAKE) --no-print-directory $(CROSSINGS_MISMATCH) || status=1; \
	git rev-parse --short HEAD > $(CROSSINGS_DIR)/commit.end; \
	$(crossing_tree_state) > $(CROSSINGS_DIR)/changes.end; \
	if ! cmp -s $(CROSSINGS_DIR)/commit $(CROSSINGS_DIR)/commit.end || ! cmp -s $(CROSSINGS_DIR)/changes $(CROSSINGS_DIR)/changes.end; then \
	    echo "crossings FAILED: the work tree changed during the run ($$(cat $(CROSSINGS_DIR)/commit) to $$(cat $(CROSSINGS_DIR)/commit.end)), so the cases mix two designs"; status=1; \
	fi; \
	if [ -s $(CROSSINGS_DIR)/failed ]; then \
	    echo "crossings FAILED in $$(wc -l < $(CROSSINGS_DIR)/failed) of $(CROSSINGS_COUNT) cases:"; \
	    sed 's|^|  |' $(CROSSINGS_DIR)/failed; status=1; \
	elif [ $$status -ne 0 ]; then echo "crossings FAILED: a case did not finish"; \
	else echo "crossings: every row met in all $(CROSSINGS_COUNT) cases"; fi; \
	exit $$status
