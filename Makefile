# donner-hold: build, typical records, one-corner runs and the sign-off test.
#   make build                              the phase generator's co-simulation model (Verilator, vlnggen)
#   make typ                                step and sine records at typical, with their plots (sets up
#                                           Matplotlib first: scripts/plot_python.sh)
#   make corners VDD=1.62 TEMP=-40 [PROCESS=ss]   every bench at one corner (not a sign-off)
#   make crossings                          the block benches at the crossings of the ranges
#   make layout                             the drawn leaves: Magic script, then DRC, LVS, extraction
#   make test                               build, the measurement scripts' tests, the layout, then
#                                           `signoff run` on each configuration in signoff/
# Generated output goes under build/ and is never committed.

SHELL := /bin/bash
PYTHON ?= python3
# Debian's python3-pytest (.ci/run installs it)
TEST_PYTHON ?= /usr/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
# only configurations (not included limits files) are run
RUN_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the drawn leaves, whose extracted netlists the sign-off simulates, and their own configurations (kind
# analog)
LEAVES := dh_caps dh_cmfb dh_opamp dh_switches
LEAF_CONFIGS := $(filter signoff/dh_%.toml,$(RUN_CONFIGS))
VDD ?= 1.8
TEMP ?= 27
PROCESS ?= tt

.PHONY: all build typ corners crossings test unit clean layout phases sfdr

all: build

build:
	$(MAKE) -C benches/cosim

# Step and sine records of the whole circuit at typical (tt, 1.8 V, 27 C), plotted to doc/plots/.
typ: build
	@py=$$(scripts/plot_python.sh) || exit 1; set -e; \
	signoff sim signoff/donner_hold.toml steps --corner tt; \
	signoff sim signoff/donner_hold.toml sine_typ --corner tt; \
	$$py scripts/plot_typ.py build/signoff/donner_hold.sim.steps/spec/steps/tt \
	    build/signoff/donner_hold.sim.sine_typ/spec/sine_typ/tt doc/plots

# Every bench of the configuration at one corner of supply, temperature and process. The values are
# checked before anything runs; results go to build/corners/.
corners: build
	$(PYTHON) scripts/run_corner.py --vdd "$(VDD)" --temp "$(TEMP)" --process "$(PROCESS)"

# The block benches (opamp_ac, bias_op, switch_ron) at the crossings of the ranges that the locked
# corners leave out (benches/crossings.toml); a design run outside CI, recorded in the review table.
crossings: build
	signoff sim benches/crossings.toml opamp_ac bias_op switch_ron -j 2 --out build/crossings \
	    --corner ss_lowv_cold,ff_lowv_hot,ff_lowv_cold,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot

# The project's test: the measurement code's own tests (tests/), the layout drawn from its script (the
# configurations read build/layout/), then sign-off on each configuration.
# Fails on a failed test, SIGNOFF FAIL or ERROR (SIGNOFF OPEN exits 0: everything that fails is on
# signoff/pending).
test: build unit
	sh layout/run.sh $(LEAVES)
	@test -n "$(RUN_CONFIGS)" || { echo "make test: no configuration in signoff/"; exit 1; }
	@rc=0; for c in $(RUN_CONFIGS); do \
	    echo "== signoff run $$c"; \
	    signoff run $$c || rc=1; \
	done; exit $$rc

# Short tests of the benches' measurement scripts on records with known answers (tests/cases/).
unit:
	$(TEST_PYTHON) -m pytest -q tests

# The drawn leaves (layout/core.tcl, Magic in batch) into build/layout/, their match and extraction, then
# DRC, LVS and extraction of each leaf through its own configuration.
layout:
	sh layout/run.sh $(LEAVES)
	@rc=0; for c in $(LEAF_CONFIGS); do \
	    echo "== signoff run $$c --only drc,lvs,pex"; \
	    signoff run $$c --only drc,lvs,pex || rc=1; \
	done; exit $$rc

# Later steps of the specification; each stands on signoff/pending until it is built.
phases sfdr:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
