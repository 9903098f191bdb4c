# ------------------------------------------------------------------------------
# synth.mk            Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
# The drop maps its own design, every other set the sample design.
SYNTH_DESIGN  = $(if $(filter drop,$(SET)),drop,sample)
SYNTH_FILE    = $(if $(filter drop,$(SET)),synth/drop.v,synth/design.v)
SYNTH_RESULT  = $(OUT)/proof/synth/result.json
SYNTH_SOURCES = $(SYNTH_FILE) synth/map.tcl synth/icg.v atterm/synth.py

PROOF += $(if $(filter tt,$(CORNERS)),$(SYNTH_RESULT))

.PHONY: synth synth-built

synth: $(VENV)
	$(MAKE) --no-print-directory $@-built

synth-built: $(SYNTH_RESULT)

$(SYNTH_RESULT): $(OUT)/measured/atterm_tt.lib $(SYNTH_SOURCES)
	$(ATTERM) synth --design $(SYNTH_DESIGN) --lib $< --out $(@D)
