# ------------------------------------------------------------------------------
# wiring.mk           Share of the extracted wiring, .sp against .cdl
# ------------------------------------------------------------------------------
# Outside CI. It reads the tt state results of the .sp netlists as they lie.
.PHONY: wiring wiring-built

wiring: $(VENV)
	$(MAKE) --no-print-directory $@-built

wiring-built:
	$(ATTERM) wiring $(CELLS_tt) --corner tt --runs $(BUILD)/runs --out $(BUILD)/wiring \
	  --report reports/wiring_tt.md
