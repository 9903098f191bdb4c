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

# Each state runs its direct points against its own curves. The ranges and
# receiver tables span every state, so they are compared once per cell, and
# the cell file is the cell's own in every set.
$(BUILD)/runs/%/unseen.json: $(BUILD)/runs/%/result.json $(UNSEEN_SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) unseen $$cell $$state --corner $$corner --folder $(@D)

define unseen_cell_rules
$(BUILD)/proof/unseen/$(1)/$(2).json: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(UNSEEN_JSON) $(STATE_JSON)) \
    $(UNSEEN_CELL_SOURCES)
	$(ATTERM) unseen-cell $(2) --corner $(1) --runs $(BUILD)/runs --out $$@
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call unseen_cell_rules,$(corner),$(cell)))))
