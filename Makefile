# Right-leg drive: tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff sim clean

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. The verdict is the last line of each run.
signoff:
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
