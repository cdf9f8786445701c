# misfold: build and check.
#   make          builds everything that is built from source (the calibration logic's
#                 Verilator object for ngspice's d_cosim)
#   make main     the whole-IP transient at tt: powers up, calibrates, passes a step
#   make check    the project's own tests, then `signoff run` on each configuration
#   make crossings  each block's shortest bench at the specification's crossings (outside CI)

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl main check tests signoff-run clean

all: rtl

rtl:
	$(MAKE) -C rtl

main: rtl
	$(SIGNOFF) sim signoff/misfold.toml main --corner tt

tests: rtl
	bash tests/run_tests.sh

signoff-run: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

check: tests signoff-run

clean:
	$(MAKE) -C rtl clean
	rm -rf build
