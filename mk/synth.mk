# ------------------------------------------------------------------------------
# synth.mk            Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
SYNTH_RESULT  = $(OUT)/proof/synth/result.json
SYNTH_SOURCES = synth/design.v synth/map.tcl atterm/synth.py

PROOF += $(if $(filter tt,$(CORNERS)),$(SYNTH_RESULT))

.PHONY: synth synth-built

synth: $(VENV)
	$(MAKE) --no-print-directory $@-built

synth-built: $(SYNTH_RESULT)

$(SYNTH_RESULT): $(OUT)/measured/atterm_tt.lib $(SYNTH_SOURCES)
	$(ATTERM) synth --lib $< --out $(@D)
