# ------------------------------------------------------------------------------
# peer.mk             CharLib peer run, outside CI
# ------------------------------------------------------------------------------
PEER         := $(BUILD)/peer
PEER_VENV    := $(PEER)/venv
PEER_CHARLIB := $(PEER_VENV)/bin/charlib
PEER_REPORT  := reports/peer_charlib.md

.PHONY: peer

# CharLib pins numpy<2 and liberty-parser 0.0.16, so it has a virtual
# environment of its own. Its README names a PySpice fork that is not on PyPI;
# PySpice 1.5 from PyPI is the nearest that can be installed.
$(PEER_VENV)/installed:
	python3 -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --disable-pip-version-check -q charlib==1.0.0 PySpice==1.5
	touch $@

# The state results and the matrix sample are read as they lie under
# build/runs and are not prerequisites, because a source change elsewhere would
# otherwise start a full characterization here. The report fails where one is
# missing. No state list is needed, so there is no second make.
peer: $(VENV) $(PEER_VENV)/installed
	$(ATTERM) peer run $(CELLS_tt) --corner tt --folder $(PEER) --charlib $(PEER_CHARLIB)
	$(ATTERM) peer report $(CELLS_tt) --corner tt --folder $(PEER) --lib lib/measured/atterm_tt.lib \
	  --runs $(BUILD)/runs --out $(PEER_REPORT)
