# =============================================================================
# Makefile  maid simulation, sign-off and tests
# =============================================================================

CONFIG  := signoff/maid.toml
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: typ corners topband startup lockrange lockrange-rows calsweep mismatch quadmismatch quadplots model-check tuning model outbuf stress crossings loopgain dr1 rtl flow plots test check clean layout core lef pex layout-plot threshold

# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

typ: core
	$(SIGNOFF) sim $(CONFIG) channels --corner tt

corners: core
	$(SIGNOFF) sim $(CONFIG) channels

startup tuning model outbuf: core
	$(SIGNOFF) sim $(CONFIG) $@

# the fixed deck behind the lock_range row
lockrange-rows: core
	$(SIGNOFF) sim $(CONFIG) lockrange

# -----------------------------------------------------------------------------
# Reviews and records outside CI
# -----------------------------------------------------------------------------
# benches/blocks/blocks.toml runs the whole-circuit benches on the drawn
# core's extraction; benches/blocks/blocks_schematic.toml runs the benches
# that probe inside the blocks, and gives maid_core no layout.

BLOCKS    := benches/blocks/blocks.toml
BLOCKS_SCH := benches/blocks/blocks_schematic.toml
CROSSINGS := ff_hot_low_supply ss_cold_high_supply ss_low_passives_cold ss_low_passives_hot ff_high_passives_hot \
             ss_low_passives_cold_low_supply ff_high_passives_cold_high_supply ff_high_passives_hot_high_supply
CORNER    ?= ss_cold

stress:
	$(SIGNOFF) run $(STRESS)

crossings: core
	status=0; \
	for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim $(BLOCKS) startup --corner $$corner || status=1; \
	    $(SIGNOFF) sim $(BLOCKS) lockrange --corner $$corner || status=1; \
	    for bench in outbuf loop tspc injbuf; do \
	        $(SIGNOFF) sim $(BLOCKS_SCH) $$bench --corner $$corner || status=1; \
	    done; \
	done; \
	exit $$status

# the whole circuit's divider at the band's top, at the crossings of signoff/maid_crossings.toml
topband: core
	$(SIGNOFF) run $(TOPBAND)

loopgain:
	$(SIGNOFF) sim $(BLOCKS_SCH) loop

# The rail selector's thresholds at the five sign-off corners and the crossings
threshold:
	$(SIGNOFF) sim $(BLOCKS_SCH) railsel

dr1: core
	$(PYTHON) benches/dr1_share.py --corner $(CORNER)

# Lock edges at one code by bisection, and calibration of every target. Each
# corner's signoff run keeps its own folder, so a failed run is still read
# into the record. The edge search runs two ngspice processes itself, so its
# corners run one after another.
RECORDS     := build/records
ALL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CODE        ?= 9
EDGE_DIR     = $(RECORDS)/edges_code$(CODE)
EDGE_CORNERS = $(if $(filter all,$(CORNERS)),$(ALL_CORNERS),$(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt))

lockrange: core
	@case "$(CODE)" in [0-9]|1[0-5]) ;; *) echo "CODE=$(CODE) is not an integer 0 to 15"; exit 1 ;; esac
	rm -rf $(EDGE_DIR) && mkdir -p $(EDGE_DIR)
	git describe --always --dirty > $(EDGE_DIR)/commit
	for corner in $(EDGE_CORNERS); do \
	    CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) edges --corner $$corner --out $(EDGE_DIR)/$$corner \
	        > $(EDGE_DIR)/$$corner.log 2>&1; \
	    echo $$? > $(EDGE_DIR)/$$corner.status; \
	    cat $(EDGE_DIR)/$$corner.log; \
	done
	$(PYTHON) benches/edges.py --record $(EDGE_DIR) doc/records/lockrange_code$(CODE).txt $(CODE) $(EDGE_CORNERS)

calsweep: core
	rm -rf $(RECORDS)/calsweep && mkdir -p $(RECORDS)/calsweep
	git describe --always --dirty > $(RECORDS)/calsweep/commit
	printf '%s\n' $(ALL_CORNERS) | xargs -P 2 -I{} sh -c \
	    '$(SIGNOFF) sim $(CONFIG) calsweep --corner {} --out $(RECORDS)/calsweep/{} \
	        > $(RECORDS)/calsweep/{}.log 2>&1; echo $$? > $(RECORDS)/calsweep/{}.status'
	$(PYTHON) benches/calsweep.py --record $(RECORDS)/calsweep doc/records/calsweep.txt $(ALL_CORNERS)

# Duty and lock index over 200 fixed-seed mismatch samples at tt, code 8
MISMATCH_SAMPLES := 200

# signoff sim exits non-zero when a sample misses the duty row; the record is
# still written, and benches/mismatch.py fails on any sample without figures.
mismatch: core
	rm -rf $(RECORDS)/mismatch && mkdir -p $(RECORDS)/mismatch
	git describe --always --dirty > $(RECORDS)/mismatch/commit
	$(SIGNOFF) sim $(CONFIG) matching --corner tt --samples $(MISMATCH_SAMPLES) --out $(RECORDS)/mismatch/run \
	    > $(RECORDS)/mismatch/run.log 2>&1 || true
	$(PYTHON) benches/mismatch.py $(RECORDS)/mismatch/run/spec/matching doc/records/mismatch_code8.txt $(MISMATCH_SAMPLES)

# Quadrature phase and lock index over 50 fixed-seed mismatch samples at tt,
# code 8, as the mismatch record above
QUAD_SAMPLES := 50

quadmismatch: core
	rm -rf $(RECORDS)/quadmismatch && mkdir -p $(RECORDS)/quadmismatch
	git describe --always --dirty > $(RECORDS)/quadmismatch/commit
	$(SIGNOFF) sim $(QUAD) quad_matching --corner tt --samples $(QUAD_SAMPLES) -j 4 --out $(RECORDS)/quadmismatch/run \
	    > $(RECORDS)/quadmismatch/run.log 2>&1 || true
	$(PYTHON) benches/mismatch.py $(RECORDS)/quadmismatch/run/spec/quad_matching doc/records/quad_mismatch_code8.txt $(QUAD_SAMPLES) phase

# The model against the transistors at code 8, at one corner (tt unless
# CORNER is given): the model bench and the edge bench side by side.
CHECK_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt)
CHECK_DIR    = $(RECORDS)/model_check

model-check: core
	rm -rf $(CHECK_DIR) && mkdir -p $(CHECK_DIR)/model $(CHECK_DIR)/edges
	git describe --always --dirty > $(CHECK_DIR)/commit
	( $(SIGNOFF) sim $(CONFIG) model --corner $(CHECK_CORNER) --out $(CHECK_DIR)/model/$(CHECK_CORNER) \
	      > $(CHECK_DIR)/model/$(CHECK_CORNER).log 2>&1; echo $$? > $(CHECK_DIR)/model/$(CHECK_CORNER).status ) & \
	( CODE=8 $(SIGNOFF) sim $(CONFIG) edges --corner $(CHECK_CORNER) --out $(CHECK_DIR)/edges/$(CHECK_CORNER) \
	      > $(CHECK_DIR)/edges/$(CHECK_CORNER).log 2>&1; echo $$? > $(CHECK_DIR)/edges/$(CHECK_CORNER).status ) & \
	wait
	$(PYTHON) benches/model_check.py $(CHECK_DIR) doc/records/model_check_$(CHECK_CORNER).txt $(CHECK_CORNER)

# -----------------------------------------------------------------------------
# Logic on the model
# -----------------------------------------------------------------------------

rtl:
	$(PYTHON) benches/rtl.py

flow:
	$(PYTHON) benches/flow.py

plots:
	$(PYTHON) doc/plots.py build/signoff/maid

quadplots:
	$(PYTHON) doc/plots.py quad build/signoff/maid_quad

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The drawn cores: layout/maid_core.py draws build/layout/maid_core.gds and,
# given the cell's name, build/layout/maid_qcore.gds with the kit's device
# cells (layout/devices.tcl in Magic), sizes from spice/.

CORE      := signoff/maid_core.toml
QCORE     := signoff/maid_qcore.toml
QUAD      := signoff/maid_quad.toml
# The whole circuit at the crossings where the band's top meets the slowest
# divider (slow devices on the narrowest rails, or with low passives)
TOPBAND   := signoff/maid_crossings.toml
# The stress review names every device and inner net, so its configuration
# gives maid_core no layout and runs on the schematic.
STRESS    := signoff/maid_stress.toml
PDK_ROOT  ?= /opt/pdk
KLAYOUTPY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

# The two cores are drawn by one script; every other drawn block has its
# own script, layout/BLOCK.py, and configuration, signoff/BLOCK.toml.
DRAWN     := maid_core maid_qcore
BLOCKS    := maid_injbuf maid_outbuf maid_ctlbuf maid_tspc16

layout:
	$(KLAYOUTPY) layout/maid_core.py maid_core
	$(KLAYOUTPY) layout/maid_core.py maid_qcore
	for block in $(BLOCKS); do $(KLAYOUTPY) layout/$$block.py || exit 1; done

# Magic's extraction, fingers merged, for the rows of the configurations
core: layout
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	mkdir -p build/pex
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# startup through signoff/maid.toml, which runs on build/pex (make core), and
# the core's own lock range
pex: core
	$(SIGNOFF) sim $(CONFIG) startup
	$(SIGNOFF) sim $(CORE) lockrange

# LEF abstracts of the drawn cells, written by Magic from their GDS
lef: layout
	mkdir -p build/lef
	for cell in $(DRAWN) $(BLOCKS); do \
	    MAID_GDS=build/layout/$$cell.gds MAID_CELL=$$cell MAID_LEF=build/lef/$$cell.lef \
	    magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl \
	        > build/lef/$$cell.log 2>&1 || exit 1; \
	    test -s build/lef/$$cell.lef || { echo "lef: no abstract of $$cell"; exit 1; }; \
	done

layout-plot: layout
	for cell in $(DRAWN) $(BLOCKS); do $(KLAYOUTPY) layout/plot.py $$cell || exit 1; done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# The whole circuit's run is the longest and leaves cores idle while its
# slowest corners finish, so it runs beside the others, each configuration
# in its own folder, and its report follows theirs. The cores are shared
# out rather than each run taking all of them, because with more ngspice
# processes than cores each run costs more CPU time: all but a quarter
# (rounded down) to the whole circuit, the rest and one more to the others
# in turn. That is 6 and 3 on 8 cores, and 2 and 1 on 2 cores, where the
# whole circuit's run takes the longest.
CORES      := $(shell nproc)
WHOLE_JOBS := $(shell echo $$(( $(CORES) - $(CORES) / 4 )))
REST_JOBS  := $(shell echo $$(( $(CORES) - $(WHOLE_JOBS) + 1 )))

check: test core lef
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(WHOLE_JOBS) > build/check-maid.log 2>&1 & whole=$$!; \
	$(SIGNOFF) run $(CORE) -j $(REST_JOBS) || status=1; \
	$(SIGNOFF) run $(STRESS) -j $(REST_JOBS) || status=1; \
	$(SIGNOFF) run $(QCORE) -j $(REST_JOBS) || status=1; \
	$(SIGNOFF) run $(QUAD) -j $(REST_JOBS) || status=1; \
	$(SIGNOFF) run $(TOPBAND) -j $(REST_JOBS) || status=1; \
	for block in $(BLOCKS); do $(SIGNOFF) run signoff/$$block.toml -j $(REST_JOBS) || status=1; done; \
	wait $$whole || status=1; \
	cat build/check-maid.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
