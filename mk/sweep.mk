# ------------------------------------------------------------------------------
# sweep.mk            Matrix across frequency where the frequency check missed
# ------------------------------------------------------------------------------
# Outside CI. It reads the matrix sample, or every matrix after make matrices.
.PHONY: sweeps sweeps-built

sweeps: $(VENV)
	$(MAKE) --no-print-directory $@-built

sweeps-built: $(MATRIX_SAMPLE)
	$(ATTERM) sweep-missed $(CELLS_tt) --corners $(CORNERS) --runs $(BUILD)/runs \
	  --out $(BUILD)/proof/sweep --report reports/matrix_sweep.md
