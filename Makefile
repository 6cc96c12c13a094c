# Right-leg drive: tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff diagnostics sim clean

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. The verdict is the last line of each run.
signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS); \
	done

# Device reads on the schematic, every corner; the mirror ratio over 40 seeds at the
# low-headroom corner. They have no row and stay out of CONFIGS.
DIAGNOSTICS := signoff/diagnostics/rld_core_diagnostics.toml
diagnostics:
	@set -e; for bench in input_pair poles mirror_ratio; do \
		$(SIGNOFF) sim $(DIAGNOSTICS) $$bench --schematic --samples 0 -j $(JOBS) --out build/diagnostics/$$bench; \
	done
	$(SIGNOFF) sim $(DIAGNOSTICS) mirror_ratio --schematic --corner ss_1v60_m20c --samples 40 -j $(JOBS) --out build/diagnostics/mirror_ratio_seeds

# One bench at one corner, e.g. make sim BENCH=open_loop CORNER=tt_1v80_27c
BENCH ?= open_loop
CORNER ?= tt_1v80_27c
sim:
	$(SIGNOFF) sim signoff/rld_driver.toml $(BENCH) --corner $(CORNER) --samples 0 -j 2 --out build/signoff/sim

clean:
	rm -rf build
