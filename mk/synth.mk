# ------------------------------------------------------------------------------
# synth.mk            Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
SYNTH_RESULT  = $(BUILD)/proof/synth/result.json
SYNTH_SOURCES = synth/design.v synth/map.tcl atterm/synth.py

PROOF += $(SYNTH_RESULT)

.PHONY: synth synth-built

synth: $(VENV)
	$(MAKE) --no-print-directory $@-built

synth-built: $(SYNTH_RESULT)

$(SYNTH_RESULT): $(BUILD)/measured/atterm_tt.lib $(SYNTH_SOURCES)
	$(ATTERM) synth --lib $< --out $(@D)
