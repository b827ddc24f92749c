PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?=
FIGARD := PYTHONPATH=$(CURDIR) $(PY) -m figard
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

.PHONY: setup run test characterise map verify derate shift-proof signoff-config unit signoff pending release \
	release-characterise release-verify release-map release-derate release-signoff release-report

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB
run: characterise
	@echo "Liberty files are in build/lib/CORNER/CELL.lib, netlists in build/netlist"

FIT_SAMPLE := $(shell $(PYTHON) -c "import sys; sys.path.insert(0, '.'); from figard.corners import FIT_SAMPLE_CELLS as c, FIT_SAMPLE_CORNERS as k; print('--fit-cells', *c, '--fit-corners', *k)")
SMALL_SAMPLE := $(shell $(PYTHON) -c "import sys; sys.path.insert(0, '.'); from figard.corners import SMALL_SAMPLE_CELLS as c, SMALL_SAMPLE_CORNERS as k; print('--cells', *c, '--corners', *k)")
FIT_ONLY := $(shell $(PYTHON) -c "import sys; sys.path.insert(0, '.'); from figard.corners import FIT_SAMPLE_CELLS as c, FIT_SAMPLE_CORNERS as k, SAMPLE_CORNERS as s; print('--cells', *c, '--corners', *[n for n in k if n not in s])")

characterise: setup
	$(FIGARD) characterise $(if $(JOBS),--jobs $(JOBS))
	$(FIGARD) characterise $(FIT_ONLY) $(if $(JOBS),--jobs $(JOBS))
	$(FIGARD) characterise $(SMALL_SAMPLE) $(if $(JOBS),--jobs $(JOBS))

map: setup
	$(FIGARD) map

verify: setup
	$(FIGARD) verify --require-derates --require-paths $(FIT_SAMPLE) $(if $(JOBS),--jobs $(JOBS))
	$(FIGARD) verify $(SMALL_SAMPLE) $(if $(JOBS),--jobs $(JOBS))

derate: setup
	$(FIGARD) derate $(FIT_SAMPLE)

shift-proof: setup
	$(FIGARD) shift-proof

signoff-config: setup
	$(FIGARD) signoff-config
	$(FIGARD) signoff-config --small
	$(FIGARD) signoff-config --modes
	$(FIGARD) signoff-config --release

# EVERYTHING CI RUNS
test: setup
	$(FIGARD) signoff-config --check && $(FIGARD) signoff-config --small --check && \
		$(FIGARD) signoff-config --modes --check && $(FIGARD) signoff-config --release --check
	$(MAKE) characterise
	$(MAKE) map
	$(MAKE) verify
	$(MAKE) derate
	$(MAKE) shift-proof
	$(MAKE) unit
	$(MAKE) signoff

# one test process a core; a test's own simulations share them
unit: setup
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q -n auto

# every verdict counts; the planted faults run with the first
signoff:
	signoff run signoff/figard.toml
	signoff run signoff/figard-modes.toml
	signoff run signoff/figard-small.toml

pending:
	@cat signoff/pending

# RELEASE BUILD, outside CI
# The derate step writes the committed scripts in sta/, so it runs after signoff, whose record would otherwise show a
# changed tree.
# Each step may be run on its own and resumes from the cache. It leaves its command, commit, exit status and wall,
# user and system seconds in build/release/STEP.*, which the report reads, and a failing step does not stop the rest.
RELEASE_CELLS := $(shell $(PYTHON) -c "import sys; sys.path.insert(0, '.'); from figard.corners import RELEASE_CELLS; print(*RELEASE_CELLS)")
RELEASE_DIR := build/release

release: release-characterise release-verify release-map release-signoff release-derate release-report

release-characterise release-verify release-map release-derate release-signoff: SHELL := /bin/bash
release-characterise: setup
	$(call timed,characterise,$(FIGARD) characterise --cells $(RELEASE_CELLS) --corners all $(if $(JOBS),--jobs $(JOBS)))

release-verify: setup
	$(call timed,verify,$(FIGARD) verify --require-derates --require-paths --cells $(RELEASE_CELLS) --corners all $(if $(JOBS),--jobs $(JOBS)) --report $(RELEASE_DIR)/verify.md)

release-map: setup
	$(call timed,map,$(FIGARD) map --cells $(RELEASE_CELLS) --corners all)

release-derate: setup
	$(call timed,derate,$(FIGARD) derate --cells $(RELEASE_CELLS) --corners all --sta sta --report $(RELEASE_DIR)/derate.md)

release-signoff: setup
	$(call timed,signoff,signoff run signoff/release.toml)

release-report: setup
	$(FIGARD) release-report --folder $(RELEASE_DIR) --signoff build/signoff/release/report.json --output reports/release.md \
		--derate reports/derate.md

define timed
	mkdir -p $(RELEASE_DIR); \
	echo "$(2)" > $(RELEASE_DIR)/$(1).command; \
	{ git rev-parse HEAD; git status --porcelain | head -c 2000; } > $(RELEASE_DIR)/$(1).commit; \
	TIMEFORMAT="%R %U %S"; \
	{ time { $(2) > >(tee $(RELEASE_DIR)/$(1).log) 2>&1; echo $$? > $(RELEASE_DIR)/$(1).status; } ; } 2> $(RELEASE_DIR)/$(1).time
endef
