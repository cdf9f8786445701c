# misfold build and check

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout model rules main check tests signoff-run crossings drift clean

all: rtl layout model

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

# measure LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON_EXE) layout/rules.py build/layout/misfold_core.gds misfold_core

# one whole-IP transient at tt, no mismatch samples
main: rtl layout
	$(SIGNOFF) sim signoff/misfold.toml main --corner tt --samples 0 -j 1

tests: rtl
	bash tests/run_tests.sh
	python3 tests/test_model.py
	$(PYTHON_EXE) tests/test_rules.py

signoff-run: rtl layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

check: tests rules signoff-run

# outside CI: each bench at the crossings of the specification's ranges
crossings: rtl
	python3 crossings/run.py

# outside CI: a code found at 27 C, held at -40 and 85 C
drift: rtl
	python3 crossings/drift.py

clean:
	$(MAKE) -C rtl clean
	rm -rf build
