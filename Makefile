# =============================================================================
# Makefile  maid simulation, sign-off and tests
# =============================================================================

CONFIG  := signoff/maid.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: typ corners startup lockrange tuning model outbuf stress crossings loopgain dr1 rtl flow plots test check clean layout core pex layout-plot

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
# Reviews and records outside CI
# -----------------------------------------------------------------------------
# The stress review and the block benches probe devices by name, so they run
# on the schematic.

BLOCKS    := benches/blocks/blocks.toml
CROSSINGS := ff_hot_low_supply ss_cold_high_supply ss_low_passives_cold ss_low_passives_hot ff_high_passives_hot
CORNER    ?= ss_cold

stress:
	$(SIGNOFF) sim $(CONFIG) stress --schematic --corner ff_cold
	$(SIGNOFF) sim $(CONFIG) stress --schematic --corner ff_hot

crossings:
	for corner in $(CROSSINGS); do \
	    for bench in startup outbuf loop tspc injbuf; do \
	        $(SIGNOFF) sim $(BLOCKS) $$bench --corner $$corner || exit 1; \
	    done; \
	done

loopgain:
	$(SIGNOFF) sim $(BLOCKS) loop

dr1:
	$(PYTHON) benches/dr1_share.py --corner $(CORNER)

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
# Layout
# -----------------------------------------------------------------------------
# The drawn core: layout/maid_core.py draws build/layout/maid_core.gds with the
# kit's device cells (layout/devices.tcl in Magic), sizes from spice/.

CORE      := signoff/maid_core.toml
KLAYOUTPY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

layout:
	$(KLAYOUTPY) layout/maid_core.py

# Magic's extraction, fingers merged, for the rows of both configurations
core: layout
	$(SIGNOFF) extract layout/extract.toml maid_core
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/maid_core.spice build/pex/maid_core.spice

# startup through signoff/maid.toml, which runs on build/pex (make core), and
# the core's own lock range
pex: core
	$(SIGNOFF) sim $(CONFIG) startup
	$(SIGNOFF) sim $(CORE) lockrange

layout-plot: layout
	$(KLAYOUTPY) layout/plot.py

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test core
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
