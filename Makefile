# ------------------------------------------------------------------------------
# Makefile            Characterization targets per set, cell, corner and state
# ------------------------------------------------------------------------------
PYTHON ?= .venv/bin/python
VENV   := .venv/installed
ATTERM := $(PYTHON) -m atterm.cli
BUILD  := build

# numpy's OpenBLAS starts a thread per core in every Python process, and they
# spin through the imports: on 8 cores the package took 1.8 s of CPU to
# import against 0.95 s with one thread. Every process takes one, as ngspice.
# OMP_NUM_THREADS is left alone, because nproc reads it.
export OPENBLAS_NUM_THREADS := 1

# ------------------------------------------------------------------------------
# Sets
# ------------------------------------------------------------------------------
# A set is a committed cell list, one line per corner and cells. State results
# and cell libraries are the cell's own and are shared; every merged output of
# a set lies under build/SET/ and reports/SET/.
SET      ?= sample
SET_FILE := sets/$(SET).txt
OUT      := $(BUILD)/$(SET)
REPORTS  := reports/$(SET)
ifeq ($(wildcard $(SET_FILE)),)
$(error SET=$(SET): no cell list $(SET_FILE))
endif
set_column = $(shell awk '!/^[[:space:]]*(\#|$$)/ && $$1 == "$(1)" {for (i = 2; i <= NF; i++) print $$i}' $(SET_FILE))
CORNERS := $(shell awk '!/^[[:space:]]*(\#|$$)/ {print $$1}' $(SET_FILE) | awk '!seen[$$0]++')
$(foreach corner,$(CORNERS),$(eval CELLS_$(corner) := $(call set_column,$(corner))))

# one make target per cell, corner and state; the state lists are asked of the
# package in one call, and only once the virtual environment exists
ALL_CELLS := $(sort $(foreach corner,$(CORNERS),$(CELLS_$(corner))))
STATES_MK := $(BUILD)/states/$(SET).mk
ifneq ($(wildcard $(PYTHON)),)
$(shell mkdir -p $(BUILD)/states && $(ATTERM) states --make $(ALL_CELLS) > $(STATES_MK).part)
ifneq ($(.SHELLSTATUS),0)
$(error atterm states failed for set $(SET))
endif
$(shell mv $(STATES_MK).part $(STATES_MK))
include $(STATES_MK)
endif
states_of = $(STATES_$(1))
STATE_JSON = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(foreach state,$(call states_of,$(cell)),$(BUILD)/runs/$(corner)/$(cell)/$(state)/result.json)))

# matrix sample: the first and the last state of each cell at tt
sample_of = $(firstword $(call states_of,$(1))) $(lastword $(call states_of,$(1)))
MATRIX_SAMPLE = $(foreach cell,$(CELLS_tt),\
  $(foreach state,$(call sample_of,$(cell)),$(BUILD)/runs/tt/$(cell)/$(state)/matrix.json))
MATRIX_ALL = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(foreach state,$(call states_of,$(cell)),$(BUILD)/runs/$(corner)/$(cell)/$(state)/matrix.json)))

# A cell whose model misses a gate stands on signoff/pending as
# left_out:CELL:CORNER and is left out of the written library; it is still
# characterized, and the measured library of the corner holds every cell.
left_out = $(shell sed -n 's/^left_out:\([^: ]*\):$(1)[[:space:]].*/\1/p' signoff/pending)
$(foreach corner,$(CORNERS),$(eval WRITTEN_$(corner) := $(filter-out $(call left_out,$(corner)),$(CELLS_$(corner)))))

CELL_LIBS = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),$(BUILD)/cells/$(corner)/$(cell).lib))
LIBS = $(foreach corner,$(CORNERS),$(OUT)/lib/atterm_$(corner).lib $(OUT)/measured/atterm_$(corner).lib)

# ------------------------------------------------------------------------------
# Method tables and code digests
# ------------------------------------------------------------------------------
# Each target depends on the method.toml tables that it reads and on a digest
# of its stage's code. Both are refreshed when the Makefile is read, and each
# file is rewritten only where its content changes, so a job resumed after a
# code change remakes what that code made and nothing else. No rule makes
# them: GNU make 4.4.1 under -j remade every state of a set when a rule for an
# unchanged table had run, although the table kept its time.
method_table = $(BUILD)/method/$(1).json
METHOD_BASE = $(foreach name,spice states pincap,$(call method_table,$(name)))
digest = $(BUILD)/digest/$(1).sha

STATE_CODE  := $(addprefix atterm/,netlist.py spice.py cells.py logic.py pincap.py state.py \
                 shipped.py corners.py families.toml storage.toml decks/preamble.sp \
                 decks/pincap.sp)
MATRIX_CODE := $(addprefix atterm/,matrix.py checks.py decks/matrix.sp)
CELL_CODE   := $(addprefix atterm/,liberty.py)

refresh_digest = $(shell mkdir -p $(BUILD)/digest && sha256sum $(2) > $(call digest,$(1)).part && \
  if cmp -s $(call digest,$(1)).part $(call digest,$(1)); then rm $(call digest,$(1)).part; \
  else mv $(call digest,$(1)).part $(call digest,$(1)); echo "digest $(1) changed" >&2; fi)
$(call refresh_digest,state,$(STATE_CODE))
$(call refresh_digest,matrix,$(MATRIX_CODE))
$(call refresh_digest,cell,$(CELL_CODE))
$(if $(wildcard $(PYTHON)),$(shell $(ATTERM) sections --out $(BUILD)/method >&2))

SOURCES = $(call digest,state) $(METHOD_BASE)
MATRIX_SOURCES = $(call digest,matrix) $(call method_table,matrix)

.PHONY: all setup lib states matrix-sample matrices proof gates check reports clean \
        libraries-built states-built matrix-sample-built matrices-built proof-built gates-built
.DELETE_ON_ERROR:
.SECONDARY:

all: lib

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# The state lists come from the package, so every target that needs them runs
# in a second make once the virtual environment exists.
setup: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --disable-pip-version-check -q -e '.[test]'
	touch $@

states matrix-sample matrices proof gates: $(VENV)
	$(MAKE) --no-print-directory $@-built

libraries-built: $(LIBS)
states-built: $(STATE_JSON)
matrix-sample-built: $(MATRIX_SAMPLE)
matrices-built: $(MATRIX_ALL)

# checks of the models add their targets to PROOF, and the gates of the
# written library to GATES, in mk/*.mk; the rules that need them follow the
# include below
PROOF :=
GATES :=

check: $(VENV)
	bash tests/check.sh

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------
# make -j lib builds the set at every corner with every gate of the written
# library, judges the gates with pytest and ends with signoff whole on the
# set's own configurations. Its wall and CPU time go to reports/SET/main_job.txt.
SIGNOFF_CONFIGS_ci := signoff/atterm.toml signoff/corners.toml
SIGNOFF_CONFIGS    := $(or $(SIGNOFF_CONFIGS_$(SET)),signoff/$(SET).toml)

lib: $(VENV)
	@test -n "$(CORNERS)" || { echo "lib: set $(SET) lists no cell in $(SET_FILE)"; exit 1; }
	@SET=$(SET) OUT=$(OUT) REPORTS=$(REPORTS) PYTHON=$(PYTHON) MAKE="$(MAKE)" \
	  bash mk/main_job.sh $(SIGNOFF_CONFIGS)

# committed reports, from the state results of the set at tt
reports: $(VENV)
	$(ATTERM) report states $(CELLS_tt) --corner tt --out $(REPORTS)/states_tt.md
	$(ATTERM) report miller $(CELLS_tt) --corner tt --out $(REPORTS)/miller_tt.md
	$(ATTERM) report matrix $(CELLS_tt) --corner tt --out $(REPORTS)/matrix_tt.md

# ------------------------------------------------------------------------------
# Stages 1 to 4
# ------------------------------------------------------------------------------
$(BUILD)/runs/%/result.json: $(SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) state $$cell $$state --corner $$corner --folder $(@D)

$(BUILD)/runs/%/matrix.json: $(BUILD)/runs/%/result.json $(MATRIX_SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) matrix $$cell $$state --corner $$corner --folder $(@D)

# ------------------------------------------------------------------------------
# Stage 5 and the libraries
# ------------------------------------------------------------------------------
# Each cell's Liberty is built once, with every receiver table, and serves
# both libraries of every set. The written library leaves out the cells that
# signoff/pending lists as left_out:CELL:CORNER and keeps a receiver table only
# where the receiver job's outcome file of the set passes it.
receiver_outcome = $(OUT)/receiver/outcome_$(1).json

define cell_rules
$(BUILD)/cells/$(1)/$(2).lib: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON)) $(call digest,cell)
	$(ATTERM) cell-lib $(2) --corner $(1) --runs $(BUILD)/runs --out $$@
endef

define corner_rules
$(OUT)/measured/atterm_$(1).lib: $(foreach cell,$(CELLS_$(1)),$(BUILD)/cells/$(1)/$(cell).lib) $(SET_FILE)
	$(ATTERM) merge $(CELLS_$(1)) --corner $(1) --cells $(BUILD)/cells/$(1) --out $$@

$(OUT)/lib/atterm_$(1).lib: $(foreach cell,$(WRITTEN_$(1)),$(BUILD)/cells/$(1)/$(cell).lib) $(SET_FILE) \
    signoff/pending $(wildcard $(call receiver_outcome,$(1)))
	$(ATTERM) merge $(WRITTEN_$(1)) --corner $(1) --cells $(BUILD)/cells/$(1) --written \
	  $(if $(wildcard $(call receiver_outcome,$(1))),--receiver $(call receiver_outcome,$(1))) --out $$@
endef

$(foreach cell,$(ALL_CELLS),$(foreach corner,$(CORNERS),\
  $(if $(filter $(cell),$(CELLS_$(corner))),$(eval $(call cell_rules,$(corner),$(cell))))))
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# ------------------------------------------------------------------------------
# One cell again
# ------------------------------------------------------------------------------
# make cell-lib CELL=... CORNER=... reruns the states of one cell and remakes its
# Liberty and the measured library of the set. The other cells' Liberty files
# are held old with -o to avoid simulating them after a change to stage code.
.PHONY: cell-lib cell-lib-built

cell-lib: $(VENV)
	$(MAKE) --no-print-directory $@-built

cell-lib-built:
	@test -n "$(CELL)" -a -n "$(filter $(CELL),$(CELLS_$(CORNER)))" || \
	  { echo "cell-lib: CELL must be one of CELLS_$(CORNER) ($(CELLS_$(CORNER)))"; exit 1; }
	rm -f $(BUILD)/runs/$(CORNER)/$(CELL)/*/result.json
	$(MAKE) --no-print-directory \
	  $(foreach cell,$(filter-out $(CELL),$(CELLS_$(CORNER))),-o $(BUILD)/cells/$(CORNER)/$(cell).lib) \
	  $(OUT)/measured/atterm_$(CORNER).lib

# ------------------------------------------------------------------------------
# Playback, paths, mapping and the receiver job
# ------------------------------------------------------------------------------
include $(wildcard mk/*.mk)

proof-built: libraries-built $(PROOF)
gates-built: libraries-built $(GATES)

# CI builds the libraries, the gates and at tt the matrix sample with its
# playback and the mapping in one make, so the checks of a cell start once its
# own states are done.
.PHONY: ci-build ci-build-built

ci-build: $(VENV)
	$(MAKE) --no-print-directory $@-built

ci-build-built: libraries-built $(GATES) $(PROOF)

clean:
	rm -rf $(BUILD)
