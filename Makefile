# Right-leg drive: tests and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test gds signoff sim clean

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Drawn cells, into build/gds/ (the Python must have the klayout module)
gds:
	$(KLAYOUT_PYTHON) layout/rld_core.py

# Every configuration in signoff/, whole. The verdict is the last line of each run.
signoff: gds
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS); \
	done

# One bench at one corner, e.g. make sim BENCH=open_loop CORNER=tt_1v80_27c
BENCH ?= open_loop
CORNER ?= tt_1v80_27c
sim:
	$(SIGNOFF) sim signoff/rld_driver.toml $(BENCH) --corner $(CORNER) --samples 0 -j 2 --out build/signoff/sim

clean:
	rm -rf build
