# ------------------------------------------------------------------------------
# receiver.mk         Receiver playback behind real drivers, per state
# ------------------------------------------------------------------------------
RECEIVER_SOURCES = $(addprefix atterm/,receiver.py unseen.py liberty.py pincap.py spec.py \
                     decks/receiver_transistor.sp decks/receiver_model.sp) \
                   $(METHOD_BASE) $(call method_table,receiver) spec/limits.toml

# every corner, with the state lists read once
RECEIVER_CORNERS := $(CORNERS)
RECEIVER_RESULTS := $(STATE_JSON)
$(foreach corner,$(RECEIVER_CORNERS),$(eval RECEIVER_JSON_$(corner) := \
  $(patsubst %/result.json,%/receiver.json,$(filter $(BUILD)/runs/$(corner)/%,$(RECEIVER_RESULTS)))))
RECEIVER_JSON := $(foreach corner,$(RECEIVER_CORNERS),$(RECEIVER_JSON_$(corner)))

PROOF += $(RECEIVER_JSON)

.PHONY: receiver receiver-built

receiver: $(VENV)
	$(MAKE) --no-print-directory $@-built

receiver-built: $(RECEIVER_JSON)

# The written tables, and so the states that play a pin, are taken over every
# state of the cell, so each target reads the results of all of them. A state
# that sets no value still writes its receiver.json, without comparisons.
define receiver_rules
$(BUILD)/runs/$(1)/$(2)/%/receiver.json: $(BUILD)/runs/$(1)/$(2)/%/result.json \
    $(filter $(BUILD)/runs/$(1)/$(2)/%,$(RECEIVER_RESULTS)) $(RECEIVER_SOURCES)
	$(ATTERM) receiver run $(2) $$* --corner $(1) --folder $$(@D)
endef

$(foreach corner,$(RECEIVER_CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call receiver_rules,$(corner),$(cell)))))
