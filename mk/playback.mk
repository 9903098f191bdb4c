# ------------------------------------------------------------------------------
# playback.mk         Matrix playback of the CI sample states
# ------------------------------------------------------------------------------
PLAYBACK_SAMPLE = $(patsubst %/matrix.json,%/playback.json,$(filter $(BUILD)/runs/tt/%,$(MATRIX_SAMPLE)))
PLAYBACK_SOURCES = atterm/playback.py atterm/decks/playback.sp $(METHOD_BASE) $(call method_table,playback) \
                   spec/limits.toml

PROOF += $(PLAYBACK_SAMPLE)

.PHONY: playback-sample playback-sample-built

playback-sample: $(VENV)
	$(MAKE) --no-print-directory $@-built

playback-sample-built: $(PLAYBACK_SAMPLE)

$(BUILD)/runs/%/playback.json: $(BUILD)/runs/%/matrix.json $(PLAYBACK_SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) playback $$cell $$state --corner $$corner --folder $(@D)
