# ------------------------------------------------------------------------------
# repeat.mk           Energy-form elements at other ramps and steps
# ------------------------------------------------------------------------------
# Outside CI. It reads the matrices of the states in the case file and never
# remakes them, so they must have run (make matrices) first.
REPEAT_CASES := tests/cases/energy_repeat.toml
REPEAT_JOBS  := 2

.PHONY: energy-repeat energy-repeat-built

energy-repeat: $(VENV)
	$(MAKE) --no-print-directory $@-built

energy-repeat-built:
	$(ATTERM) repeat-energy $(REPEAT_CASES) --runs $(BUILD)/runs --out $(BUILD)/proof/repeat \
	  --report reports/energy_repeat.md --jobs $(REPEAT_JOBS)
