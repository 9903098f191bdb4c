# ------------------------------------------------------------------------------
# field.mk            Field solver cases and the fitted kit stack
# ------------------------------------------------------------------------------
# The cases run in CI through the tests; this target writes their report.
FIELD_CASES := $(sort $(wildcard tests/cases/field/*.toml))

.PHONY: field

field: $(VENV)
	$(ATTERM) field-report $(FIELD_CASES) --convergence tests/cases/field/coax.toml \
	  --out reports/field_cases.md

# The fit and the held-out values run in CI through the tests; this target
# adds the convergence tables and writes the report.
.PHONY: field-kit

field-kit: $(VENV)
	$(ATTERM) field-kit-report --case tests/cases/field_kit/stack.toml \
	  --out reports/field_kit_stack.md
