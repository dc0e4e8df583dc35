# ============================================================================
# Makefile              sicboost design, benches and sign-off
# ============================================================================
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VENV    := build/venv
VPY     := $(VENV)/bin/python
# BAND=low is 71 to 76 GHz, BAND=high is 81 to 86 GHz, around the same core
BAND    ?= low
ifeq ($(BAND),low)
NAME    := sicboost
else ifeq ($(BAND),high)
NAME    := sicboost_high
else
$(error BAND is low or high, not $(BAND))
endif
CONFIG  := signoff/$(NAME).toml
CORNERS := tt slow_hot slow_cold fast_cold
CROSSINGS := slow_cold_high fast_hot_low hbt_slow_passives_fast_hot hbt_fast_passives_slow_cold

.PHONY: setup typ corners layout xor core wide-space pex model sweep crossings check test signoff datasheet design clean

# ----------------------------------------------------------------------------
# Python environment with the pinned packages
# ----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Mixed-mode S-parameters and NF of the extracted core between the coils of
# the band, for example make typ BAND=high
# ----------------------------------------------------------------------------
# signoff sim exits non-zero where a row is missed, which these targets only
# report. A figure that was not measured stops them.
SIM = sim() { signoff sim $$1 $$2 --corner $$3 --samples 0 | tee build/sim.log; \
	      ! grep -q "not measured" build/sim.log; }

typ: setup layout
	@$(SIM); sim $(CONFIG) sparam tt && sim $(CONFIG) noise tt
	@echo; cat build/signoff/$(NAME).sim.sparam/spec/table.md
	@echo; cat build/signoff/$(NAME).sim.noise/spec/table.md

corners: setup layout
	@$(SIM); for corner in $(CORNERS); do \
	  for bench in sparam noise; do \
	    sim $(CONFIG) $$bench $$corner || exit 1; \
	    cat build/signoff/$(NAME).sim.$$bench/spec/table.md; echo; \
	  done; \
	done

# ----------------------------------------------------------------------------
# Drawn core: layout, DRC and LVS, then the extracted core between the coils
# ----------------------------------------------------------------------------
layout:
	$(KLAYOUT_PYTHON) layout/core.py

# XOR of the drawn core against the drawing of another commit, for example
# make xor REF=f8a82ed
xor: layout
	@test -n "$(REF)" || { echo "REF names the reference commit, for example make xor REF=f8a82ed"; exit 2; }
	$(KLAYOUT_PYTHON) layout/xor.py --ref $(REF) build/layout/core.gds

core: layout
	signoff run signoff/core.toml --only drc,lvs,pex

# Wide-line spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, which the kit's deck that
# signoff runs does not report
wide-space: layout
	$(KLAYOUT_PYTHON) layout/wide_space.py build/layout/core.gds --top core

pex: core typ

# ----------------------------------------------------------------------------
# Behavioural model: compiled, fitted at the band centre and simulated at
# typical
# ----------------------------------------------------------------------------
# The model bench compiles its own copy in its run folder; this one is only
# to stop early on a Verilog-A error.
model: setup layout
	mkdir -p build/model
	openvaf model/sicboost.va -o build/model/sicboost.osdi
	@$(SIM); sim $(CONFIG) model tt
	$(VPY) -m model.report build/signoff/$(NAME).sim.model/spec/model/tt/model_fit.json

# ----------------------------------------------------------------------------
# Records outside CI: drive sweep and corner crossings of the band
# ----------------------------------------------------------------------------
sweep: setup layout
	$(VPY) design/sweep_compression.py --config $(CONFIG)
	$(VPY) design/sweep_compression.py --config design/crossings.toml -D configuration=$(NAME) \
	  --corners $(CROSSINGS)

crossings: setup layout
	@for corner in $(CROSSINGS); do \
	  signoff sim design/crossings.toml sparam noise bias cmstep compress --corner $$corner \
	    --samples 0 -D configuration=$(NAME) --out build/crossings/$(NAME)/$$corner \
	    | tee build/sim.log; \
	  ! grep -q "not measured" build/sim.log || exit 1; \
	done

# ----------------------------------------------------------------------------
# OPDC design script
# ----------------------------------------------------------------------------
design: setup
	$(VPY) design/opdc_design.py

# ----------------------------------------------------------------------------
# Tests, sign-off of every configuration, open items
# ----------------------------------------------------------------------------
test: setup
	$(VPY) -m pytest -q tests

# Each run leaves build/signoff/NAME.run, which names the tree that was judged
# and, once the run ends, the digest of its report. The datasheet reads it.
# The release bars are on by default, so an open row fails the check; give
# RELEASE= to see a run with open rows through.
RELEASE ?= --release
RECORD = record() { \
	  echo "config      = $$1"; \
	  echo "commit      = $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	  if changes=$$(git status --porcelain 2>/dev/null); then \
	    if [ -n "$$changes" ]; then echo "uncommitted = yes"; else echo "uncommitted = no"; fi; \
	  else echo "uncommitted = unknown"; fi; \
	  echo "date        = $$(date -u +%Y-%m-%dT%H:%M:%SZ)"; }

signoff: setup
	@$(RECORD); status=0; mkdir -p build/signoff; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  record $$config > build/signoff/$$name.run; \
	  rm -f build/signoff/$$name/report.json; \
	  echo "== signoff run $$config"; \
	  signoff run $$config $(RELEASE) || status=1; \
	  if [ -f build/signoff/$$name/report.json ]; then \
	    echo "report      = $$(sha256sum build/signoff/$$name/report.json | cut -d' ' -f1)" \
	      >> build/signoff/$$name.run; \
	  fi; \
	done; \
	exit $$status

check: setup layout
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory wide-space || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo; echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet from the last signoff runs of both bands, with no simulation
# ----------------------------------------------------------------------------
SICBOOST_RUN ?= build/signoff/sicboost
HIGH_RUN     ?= build/signoff/sicboost_high
CORE_RUN     ?= build/signoff/core

datasheet: setup
	$(KLAYOUT_PYTHON) doc/layout_image.py build/layout/core.gds doc/core_layout.png
	$(VPY) doc/make_datasheet.py --run $(SICBOOST_RUN) --high-run $(HIGH_RUN) --core-run $(CORE_RUN)

clean:
	rm -rf build
