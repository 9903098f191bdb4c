# ------------------------------------------------------------------------------
# receiver.mk         Receiver playback behind real drivers, a job of its own
# ------------------------------------------------------------------------------
# Outside CI and outside make lib. Its outcome file of each corner passes the
# pins and edges whose tables make lib may write into the set's library.
RECEIVER_SOURCES = $(addprefix atterm/,receiver.py unseen.py liberty.py pincap.py spec.py \
                     driven.py decks/receiver_transistor.sp decks/receiver_model.sp) \
                   $(METHOD_BASE) $(call method_table,receiver) spec/limits.toml
DRIVEN_SOURCES   = $(addprefix atterm/,driven.py pincap.py spice.py decks/driven.sp) \
                   $(METHOD_BASE) $(call method_table,driven)

$(foreach corner,$(CORNERS),$(eval RECEIVER_JSON_$(corner) := \
  $(patsubst %/result.json,%/receiver.json,$(filter $(BUILD)/runs/$(corner)/%,$(STATE_JSON)))))
RECEIVER_JSON     := $(foreach corner,$(CORNERS),$(RECEIVER_JSON_$(corner)))
DRIVEN_JSON       := $(RECEIVER_JSON:/receiver.json=/driven.json)
RECEIVER_OUTCOMES := $(foreach corner,$(CORNERS),$(call receiver_outcome,$(corner)))
RECEIVER_REPORTS  := $(foreach corner,$(CORNERS),$(REPORTS)/receiver_$(corner).md)

.PHONY: receiver receiver-built

# The job's wall and CPU time go to reports/SET/receiver_job.txt.
receiver: $(VENV)
	MAKE="$(MAKE)" SET=$(SET) OUT=$(OUT) REPORTS=$(REPORTS) bash mk/receiver_job.sh

receiver-built: $(RECEIVER_OUTCOMES) $(RECEIVER_REPORTS)

# The written tables, and so the states that play a pin, are taken over every
# state of the cell, so each target reads the results of all of them. A state
# that sets no value still writes its receiver.json, without comparisons.
# The driven tables too are the greatest over the states.
define receiver_rules
$(BUILD)/runs/$(1)/$(2)/%/driven.json: $(BUILD)/runs/$(1)/$(2)/%/result.json $(DRIVEN_SOURCES)
	$(ATTERM) driven $(2) $$* --corner $(1) --folder $$(@D)

$(BUILD)/runs/$(1)/$(2)/%/receiver.json: $(BUILD)/runs/$(1)/$(2)/%/result.json \
    $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON) $(DRIVEN_JSON)) $(RECEIVER_SOURCES)
	$(ATTERM) receiver run $(2) $$* --corner $(1) --folder $$(@D)
endef

define receiver_outcome_rules
$(call receiver_outcome,$(1)): $(RECEIVER_JSON_$(1)) $(SET_FILE)
	$(ATTERM) receiver outcome $(CELLS_$(1)) --corner $(1) --runs $(BUILD)/runs --set $(SET) --out $$@

$(REPORTS)/receiver_$(1).md: $(RECEIVER_JSON_$(1)) $(SET_FILE)
	$(ATTERM) receiver report $(CELLS_$(1)) --corner $(1) --runs $(BUILD)/runs --set $(SET) --out $$@
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(eval $(call receiver_rules,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(eval $(call receiver_outcome_rules,$(corner))))
