# ------------------------------------------------------------------------------
# field.mk            Field solver cases against their closed forms
# ------------------------------------------------------------------------------
# The cases run in CI through the tests; this target writes their report.
FIELD_CASES := $(sort $(wildcard tests/cases/field/*.toml))

.PHONY: field

field: $(VENV)
	$(ATTERM) field-report $(FIELD_CASES) --convergence tests/cases/field/coax.toml \
	  --out reports/field_cases.md
