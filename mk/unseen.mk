# ------------------------------------------------------------------------------
# unseen.mk           Capacitance models between the index points
# ------------------------------------------------------------------------------
UNSEEN_SOURCES = $(addprefix atterm/,unseen.py pincap.py spec.py decks/pincap.sp) \
                 $(METHOD_BASE) spec/limits.toml
UNSEEN_CELL_SOURCES = atterm/unseen.py atterm/liberty.py atterm/spec.py spec/limits.toml

# every corner of the set, with the state lists read once
$(foreach corner,$(CORNERS),$(eval UNSEEN_JSON_$(corner) := \
  $(patsubst %/result.json,%/unseen.json,$(filter $(BUILD)/runs/$(corner)/%,$(STATE_JSON)))))
UNSEEN_JSON  := $(foreach corner,$(CORNERS),$(UNSEEN_JSON_$(corner)))
UNSEEN_CELLS := $(foreach corner,$(CORNERS),\
  $(foreach cell,$(CELLS_$(corner)),$(BUILD)/proof/unseen/$(corner)/$(cell).json))

GATES += $(UNSEEN_JSON) $(UNSEEN_CELLS)

.PHONY: unseen unseen-built

unseen: $(VENV)
	$(MAKE) --no-print-directory $@-built

unseen-built: $(UNSEEN_JSON) $(UNSEEN_CELLS)

# Each state runs its direct points against its own curves, and the states of
# a cell run in one process. The ranges and receiver tables span every state,
# so they are compared once per cell, and the cell file is the cell's own in
# every set.
define unseen_rules
$(filter $(BUILD)/runs/$(1)/$(2)/%,$(UNSEEN_JSON)) &: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON)) \
    $(UNSEEN_SOURCES)
	$(ATTERM) unseen $(2) $(call states_of,$(2)) --corner $(1) --runs $(BUILD)/runs
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call unseen_rules,$(corner),$(cell)))))

define unseen_cell_rules
$(BUILD)/proof/unseen/$(1)/$(2).json: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(UNSEEN_JSON) $(STATE_JSON)) \
    $(UNSEEN_CELL_SOURCES)
	$(ATTERM) unseen-cell $(2) --corner $(1) --runs $(BUILD)/runs --out $$@
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call unseen_cell_rules,$(corner),$(cell)))))
