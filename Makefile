# =============================================================================
# Makefile  maid simulation, sign-off and tests
# =============================================================================

CONFIG  := signoff/maid.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: typ corners startup lockrange tuning model outbuf rtl flow plots test check clean

# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

typ:
	$(SIGNOFF) sim $(CONFIG) channels --corner tt

corners:
	$(SIGNOFF) sim $(CONFIG) channels

startup tuning model outbuf lockrange:
	$(SIGNOFF) sim $(CONFIG) $@

# -----------------------------------------------------------------------------
# Logic on the model
# -----------------------------------------------------------------------------

rtl:
	$(PYTHON) benches/rtl.py

flow:
	$(PYTHON) benches/flow.py

plots:
	$(PYTHON) doc/plots.py build/signoff/maid

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
