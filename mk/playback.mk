# ------------------------------------------------------------------------------
# playback.mk         Matrix sample and its playback at tt
# ------------------------------------------------------------------------------
PLAYBACK_SAMPLE = $(patsubst %/matrix.json,%/playback.json,$(MATRIX_SAMPLE))
PLAYBACK_SOURCES = atterm/playback.py atterm/decks/playback.sp $(METHOD_BASE) $(call method_table,playback) \
                   spec/limits.toml

PROOF += $(MATRIX_SAMPLE) $(PLAYBACK_SAMPLE)

.PHONY: playback-sample playback-sample-built

playback-sample: $(VENV)
	$(MAKE) --no-print-directory $@-built

playback-sample-built: $(PLAYBACK_SAMPLE)

$(BUILD)/runs/%/playback.json: $(BUILD)/runs/%/matrix.json $(PLAYBACK_SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) playback $$cell $$state --corner $$corner --folder $(@D)
