# ------------------------------------------------------------------------------
# Makefile            Characterization targets per cell, corner and state
# ------------------------------------------------------------------------------
PYTHON ?= .venv/bin/python
VENV   := .venv/installed
ATTERM := $(PYTHON) -m atterm.cli
BUILD  := build

CORNERS := tt ff ss
CELLS_tt := DFFHQNx2_ASAP7_75t_R SDFHx2_ASAP7_75t_L DHLx1_ASAP7_75t_SL DLLx2_ASAP7_75t_R \
            ICGx3_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_SL
CELLS_ff := $(CELLS_tt)
CELLS_ss := $(CELLS_tt)

# one make target per cell, corner and state; the state lists are asked of the
# package once per cell, and only once the virtual environment exists
ALL_CELLS := $(sort $(foreach corner,$(CORNERS),$(CELLS_$(corner))))
$(if $(wildcard $(PYTHON)),$(foreach cell,$(ALL_CELLS),$(eval STATES_$(cell) := $(shell $(ATTERM) states $(cell)))))
states_of = $(STATES_$(1))
STATE_JSON = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(foreach state,$(call states_of,$(cell)),$(BUILD)/runs/$(corner)/$(cell)/$(state)/result.json)))

# CI matrix sample: the first and the last state of each cell at tt, the
# first alone at ff and ss
sample_of = $(firstword $(call states_of,$(1))) $(lastword $(call states_of,$(1)))
MATRIX_SAMPLE = $(foreach cell,$(CELLS_tt),\
  $(foreach state,$(call sample_of,$(cell)),$(BUILD)/runs/tt/$(cell)/$(state)/matrix.json)) \
  $(foreach corner,$(filter-out tt,$(CORNERS)),$(foreach cell,$(CELLS_$(corner)),\
  $(BUILD)/runs/$(corner)/$(cell)/$(firstword $(call states_of,$(cell)))/matrix.json))
MATRIX_ALL = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),\
  $(foreach state,$(call states_of,$(cell)),$(BUILD)/runs/$(corner)/$(cell)/$(state)/matrix.json)))

# A cell whose model misses a gate stands on signoff/pending as
# left_out:CELL:CORNER and is left out of the written library; it is still
# characterized, and the measured library of the corner holds every cell.
left_out = $(shell sed -n 's/^left_out:\([^: ]*\):$(1)[[:space:]].*/\1/p' signoff/pending)
$(foreach corner,$(CORNERS),$(eval WRITTEN_$(corner) := $(filter-out $(call left_out,$(corner)),$(CELLS_$(corner)))))

CELL_LIBS = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),$(BUILD)/cells/$(corner)/$(cell).lib))
LIBS = $(foreach corner,$(CORNERS),$(BUILD)/lib/atterm_$(corner).lib $(BUILD)/measured/atterm_$(corner).lib)

# Each target depends on the method.toml tables that it reads, each kept as
# its own file, so a change to one stage's constants reruns no earlier stage.
method_table = $(BUILD)/method/$(1).json
METHOD_BASE = $(foreach name,spice states pincap,$(call method_table,$(name)))

# stage 1 to 4 sources; a change to any of them reruns every state
SOURCES = $(addprefix atterm/,netlist.py spice.py cells.py logic.py pincap.py state.py \
            shipped.py corners.py families.toml decks/preamble.sp decks/pincap.sp) $(METHOD_BASE)
MATRIX_SOURCES = $(addprefix atterm/,matrix.py checks.py decks/matrix.sp) $(call method_table,matrix)

.PHONY: all setup lib states matrix-sample matrices proof check reports clean \
        lib-built states-built matrix-sample-built matrices-built proof-built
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

lib states matrix-sample matrices proof: $(VENV)
	$(MAKE) --no-print-directory $@-built

lib-built: $(LIBS)
states-built: $(STATE_JSON)
matrix-sample-built: $(MATRIX_SAMPLE)
matrices-built: $(MATRIX_ALL)

# checks of the models add their targets to PROOF in mk/*.mk
PROOF :=
proof-built: lib-built
	$(if $(PROOF),$(MAKE) --no-print-directory $(PROOF),@echo "proof: no targets")

check: $(VENV)
	bash tests/check.sh

# committed reports, from the state results of the CI set
reports: $(VENV)
	$(ATTERM) report states $(CELLS_tt) --corner tt --out reports/states_tt.md
	$(ATTERM) report miller $(CELLS_tt) --corner tt --out reports/miller_tt.md
	$(ATTERM) report matrix $(CELLS_tt) --corner tt --out reports/matrix_tt.md

# ------------------------------------------------------------------------------
# Stages 1 to 4
# ------------------------------------------------------------------------------
# the file keeps its time where the table is unchanged, and make then holds
# every target that reads it as up to date
$(BUILD)/method/%.json: atterm/method.toml $(VENV)
	$(ATTERM) section $* --out $@

$(BUILD)/runs/%/result.json: $(SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) state $$cell $$state --corner $$corner --folder $(@D)

$(BUILD)/runs/%/matrix.json: $(BUILD)/runs/%/result.json $(MATRIX_SOURCES)
	@corner=$(word 1,$(subst /, ,$*)); cell=$(word 2,$(subst /, ,$*)); state=$(word 3,$(subst /, ,$*)); \
	$(ATTERM) matrix $$cell $$state --corner $$corner --folder $(@D)

# ------------------------------------------------------------------------------
# Stage 5 and the library
# ------------------------------------------------------------------------------
# The measured cell carries every receiver table. The written cell leaves out
# the tables that signoff/pending lists as left_out:receiver:CELL:PIN:EDGE:CORNER.
define cell_rules
$(BUILD)/cells/$(1)/$(2).lib: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON)) atterm/liberty.py
	$(ATTERM) cell-lib $(2) --corner $(1) --runs $(BUILD)/runs --out $$@

$(BUILD)/written/$(1)/$(2).lib: $(filter $(BUILD)/runs/$(1)/$(2)/%,$(STATE_JSON)) atterm/liberty.py \
    signoff/pending
	$(ATTERM) cell-lib $(2) --corner $(1) --runs $(BUILD)/runs --pending signoff/pending --out $$@
endef

define corner_rules
$(BUILD)/measured/atterm_$(1).lib: $(foreach cell,$(CELLS_$(1)),$(BUILD)/cells/$(1)/$(cell).lib)
	$(ATTERM) merge $(CELLS_$(1)) --corner $(1) --cells $(BUILD)/cells/$(1) --out $$@

$(BUILD)/lib/atterm_$(1).lib: $(foreach cell,$(WRITTEN_$(1)),$(BUILD)/written/$(1)/$(cell).lib) signoff/pending
	$(ATTERM) merge $(WRITTEN_$(1)) --corner $(1) --cells $(BUILD)/written/$(1) --out $$@
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),$(eval $(call cell_rules,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# ------------------------------------------------------------------------------
# One cell again
# ------------------------------------------------------------------------------
# make cell-lib CELL=... CORNER=... reruns the states of one cell and remakes its
# Liberty and the library. Every state target depends on the whole package, so
# the other cells' Liberty files are held old with -o to avoid simulating them.
.PHONY: cell-lib cell-lib-built

cell-lib: $(VENV)
	$(MAKE) --no-print-directory $@-built

cell-lib-built:
	@test -n "$(CELL)" -a -n "$(filter $(CELL),$(CELLS_$(CORNER)))" || \
	  { echo "cell-lib: CELL must be one of CELLS_$(CORNER) ($(CELLS_$(CORNER)))"; exit 1; }
	rm -f $(BUILD)/runs/$(CORNER)/$(CELL)/*/result.json
	$(MAKE) --no-print-directory \
	  $(foreach cell,$(filter-out $(CELL),$(CELLS_$(CORNER))),-o $(BUILD)/cells/$(CORNER)/$(cell).lib) \
	  $(BUILD)/measured/atterm_$(CORNER).lib

# ------------------------------------------------------------------------------
# Playback, paths and mapping
# ------------------------------------------------------------------------------
include $(wildcard mk/*.mk)

# CI builds the states, the matrix sample and every check in one make, so the
# checks of a cell start once its own states are done.
.PHONY: ci-build ci-build-built

ci-build: $(VENV)
	$(MAKE) --no-print-directory $@-built

ci-build-built: lib-built matrix-sample-built $(PROOF)

clean:
	rm -rf $(BUILD)
