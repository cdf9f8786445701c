# misfold build and check

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl layout model rules main check tests signoff-run crossings drift clean

all: venv rtl layout model

# the measurement scripts' packages, in a virtual environment of the project's own
# A system Python may refuse pip outside a virtual environment.
venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy
	$(PYTHON) -c "import numpy, scipy"
	touch $@

rtl:
	$(MAKE) -C rtl

# draw the core (its PNG: layout/core.py --png doc/layout_core.png)
layout:
	$(PYTHON_EXE) layout/core.py

# compile the OTA model (the model bench compiles its own copy)
model: build/model/misfold_ota.osdi

build/model/misfold_ota.osdi: model/misfold_ota.va
	mkdir -p build/model
	openvaf $< -o $@

# measure LU.b, the wide-metal spacing and the supply bars' resistance on the drawn core
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/misfold_core.gds misfold_core

# one whole-IP transient at tt, no mismatch samples
main: venv rtl layout
	$(SIGNOFF) sim signoff/misfold.toml main --corner tt --samples 0 -j 1

tests: venv rtl
	$(PYTHON) tests/run_tests.py
	$(PYTHON) tests/test_network.py
	$(PYTHON) tests/test_loopbreak.py
	$(PYTHON) tests/test_model.py
	$(PYTHON_EXE) tests/test_rules.py

signoff-run: venv rtl layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

check: tests rules signoff-run

# outside CI: each bench at the crossings of the specification's ranges
crossings: venv rtl
	$(PYTHON) crossings/run.py

# outside CI: a code found at 27 C, held at -40 and 85 C
drift: venv rtl
	$(PYTHON) crossings/drift.py

clean:
	$(MAKE) -C rtl clean
	rm -rf build
