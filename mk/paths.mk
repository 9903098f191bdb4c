# ------------------------------------------------------------------------------
# paths.mk            Timed paths and the OpenSTA checks
# ------------------------------------------------------------------------------
PATHS_SOURCES := atterm/paths.py atterm/liberty.py atterm/decks/paths.sp \
                 $(METHOD_BASE) $(call method_table,paths) spec/limits.toml
STA_SOURCES   := atterm/sta.py atterm/paths.py sta/paths.tcl sta/load.tcl

# one paths.json beside every result.json, with the state lists read once
$(foreach corner,$(CORNERS),$(eval PATHS_JSON_$(corner) := \
  $(patsubst %/result.json,%/paths.json,$(filter $(BUILD)/runs/$(corner)/%,$(STATE_JSON)))))
PATHS_JSON := $(foreach corner,$(CORNERS),$(PATHS_JSON_$(corner)))
STA_PATHS  := $(foreach corner,$(CORNERS),$(OUT)/proof/sta_paths_$(corner).json)
STA_LOAD   := $(foreach corner,$(CORNERS),$(OUT)/proof/sta_load_$(corner).json)

# the timed paths are a gate of the written library; the load check reads the
# measured library, which alone carries the receiver groups, with no warning
GATES += $(PATHS_JSON) $(STA_PATHS) $(STA_LOAD)

.PHONY: paths paths-built

paths: $(VENV)
	$(MAKE) --no-print-directory $@-built

paths-built: $(PATHS_JSON) $(STA_PATHS) $(STA_LOAD)

# A pin and edge is gated on each range end in the state that sets it, so
# the paths read the results of every state of the cell, through its Liberty,
# which is the same in every set. The states of a cell run in one process.
define paths_rules
$(filter $(BUILD)/runs/$(1)/$(2)/%,$(PATHS_JSON)) &: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON)) \
    $(BUILD)/cells/$(1)/$(2).lib $(PATHS_SOURCES)
	$(ATTERM) paths $(2) $(call states_of,$(2)) --corner $(1) \
	  --lib $(BUILD)/cells/$(1)/$(2).lib --runs $(BUILD)/runs
endef

define sta_rules
$(OUT)/proof/sta_paths_$(1).json: $(PATHS_JSON_$(1)) $(OUT)/measured/atterm_$(1).lib $(STA_SOURCES)
	$(ATTERM) sta-paths $(CELLS_$(1)) --corner $(1) --lib $(OUT)/measured/atterm_$(1).lib \
	  --runs $(BUILD)/runs --out $$@

$(OUT)/proof/sta_load_$(1).json: $(OUT)/measured/atterm_$(1).lib $(STA_SOURCES)
	$(ATTERM) sta-load $(CELLS_$(1)) --corner $(1) --lib $$< --out $$@
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call paths_rules,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(eval $(call sta_rules,$(corner))))
