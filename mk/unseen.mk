# ------------------------------------------------------------------------------
# unseen.mk           Pin capacitance between the index points, per state
# ------------------------------------------------------------------------------
UNSEEN_SOURCES = $(addprefix atterm/,unseen.py pincap.py spec.py method.toml decks/pincap.sp \
                   decks/unseen_driver.sp decks/unseen_linear.sp) spec/limits.toml

# tt only for now; ff and ss are added here, and the state lists are read once
UNSEEN_CORNERS := tt
UNSEEN_RESULTS := $(STATE_JSON)
$(foreach corner,$(UNSEEN_CORNERS),$(eval UNSEEN_JSON_$(corner) := \
  $(patsubst %/result.json,%/unseen.json,$(filter $(BUILD)/runs/$(corner)/%,$(UNSEEN_RESULTS)))))
UNSEEN_JSON := $(foreach corner,$(UNSEEN_CORNERS),$(UNSEEN_JSON_$(corner)))

PROOF += $(UNSEEN_JSON)

.PHONY: unseen unseen-built

unseen: $(VENV)
	$(MAKE) --no-print-directory $@-built

unseen-built: $(UNSEEN_JSON)

# The driver states and resistances of a pin are chosen over every state of
# the cell, so each target reads the results of all of them.
define unseen_rules
$(BUILD)/runs/$(1)/$(2)/%/unseen.json: $(BUILD)/runs/$(1)/$(2)/%/result.json \
    $(filter $(BUILD)/runs/$(1)/$(2)/%,$(UNSEEN_RESULTS)) $(UNSEEN_SOURCES)
	$(ATTERM) unseen $(2) $$* --corner $(1) --folder $$(@D)
endef

$(foreach corner,$(UNSEEN_CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call unseen_rules,$(corner),$(cell)))))
