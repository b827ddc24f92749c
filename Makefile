PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?=
FIGARD := PYTHONPATH=$(CURDIR) $(PY) -m figard
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

.PHONY: setup run test characterise verify shift-proof signoff-config unit signoff pending

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# MAIN JOB
run: characterise
	@echo "Liberty files are in build/lib/CORNER/CELL.lib, netlists in build/netlist"

characterise: setup
	$(FIGARD) characterise $(if $(JOBS),--jobs $(JOBS))

verify: setup
	$(FIGARD) verify $(if $(JOBS),--jobs $(JOBS))

shift-proof: setup
	$(FIGARD) shift-proof

signoff-config: setup
	$(FIGARD) signoff-config

# EVERYTHING CI RUNS
test: setup
	$(FIGARD) signoff-config --check
	$(MAKE) characterise
	$(MAKE) verify
	$(MAKE) shift-proof
	$(MAKE) unit
	$(MAKE) signoff

unit: setup
	PYTHONPATH=$(CURDIR) $(PY) -m pytest -q

signoff:
	signoff run signoff/figard.toml

pending:
	@cat signoff/pending
