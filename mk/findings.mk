# ------------------------------------------------------------------------------
# findings.mk         Findings against the shipped Liberty, per corner
# ------------------------------------------------------------------------------
FINDINGS_SOURCES := $(addprefix atterm/,findings.py shipped.py cells.py netlist.py families.toml) \
                    spec/limits.toml
FINDINGS_JSON    := $(foreach corner,$(CORNERS),$(OUT)/findings/$(corner)/findings.json)
FINDINGS_REPORTS := $(foreach corner,$(CORNERS),$(REPORTS)/findings_$(corner).md)

# the kit median is a gate of the written library
GATES += $(FINDINGS_JSON) $(FINDINGS_REPORTS)

.PHONY: findings findings-built

findings: $(VENV)
	$(MAKE) --no-print-directory $@-built

findings-built: $(FINDINGS_JSON) $(FINDINGS_REPORTS)

# The library depends on every state result of the corner, so it stands in
# for them here and the state lists are not read again.
define findings_rules
$(OUT)/findings/$(1)/findings.json $(REPORTS)/findings_$(1).md &: \
    $(OUT)/measured/atterm_$(1).lib $(FINDINGS_SOURCES)
	$(ATTERM) findings $(CELLS_$(1)) --corner $(1) --lib $(OUT)/measured/atterm_$(1).lib \
	  --runs $(BUILD)/runs --out $(OUT)/findings/$(1) --report $(REPORTS)/findings_$(1).md
endef

$(foreach corner,$(CORNERS),$(eval $(call findings_rules,$(corner))))
