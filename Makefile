# Right-leg drive: tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Project venv
# The base interpreter is looked up before PATH is changed, so that a half-built venv
# never builds itself.
VENV := build/venv
VENV_READY := $(VENV)/.installed
BASE_PYTHON := $(shell command -v $(PYTHON))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test gds lef signoff release diagnostics sim crossings characterise datasheet venv clean

all: test signoff

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "missing tool: $(PYTHON)" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

test: $(VENV_READY)
	$(VENV)/bin/python -m pytest -q tests

# Drawn cells, into build/gds/, with $PYTHON_EXE where it has the klayout module and the
# project's venv, whose requirements carry klayout, everywhere else. The leaves come first,
# because the top level reads their GDS.
KLAYOUT_PYTHON = $(if $(PYTHON_EXE),$(shell "$(PYTHON_EXE)" -c "import klayout.db" >/dev/null 2>&1 && echo "$(PYTHON_EXE)"))
LEAF_LAYOUTS := $(filter-out layout/rld_driver.py,$(wildcard layout/rld_*.py))
TOP_LAYOUT := $(wildcard layout/rld_driver.py)
gds: $(VENV_READY)
	@set -e; for script in $(LEAF_LAYOUTS) $(TOP_LAYOUT); do \
		echo "$(or $(KLAYOUT_PYTHON),$(VENV)/bin/python) $$script"; \
		$(or $(KLAYOUT_PYTHON),$(VENV)/bin/python) $$script; \
	done

# LEF of the drawn driver, by Magic from its GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef: gds
	@mkdir -p build/lef; rm -f build/lef/rld_driver.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/magic.log 2>&1 </dev/null
	@test -s build/lef/rld_driver.lef || { echo "Magic wrote no LEF, see build/lef/magic.log" >&2; exit 1; }

# Every configuration in signoff/, whole. The verdict is the last line of each run.
signoff: $(VENV_READY) gds lef
	@echo "== signoff/pending, what is not met or not built yet"
	@cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS); \
	done

# The release bars on every configuration. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
# (exit 0) means that every open item is an out-of-reach row that may stand at a release.
release: $(VENV_READY) gds lef
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config --release"; \
		$(SIGNOFF) run $$config --release -j $(JOBS); \
	done

# Device reads on the schematic, every corner; the mirror ratio over 40 seeds at the
# low-headroom corner. They have no row and stay out of CONFIGS.
DIAGNOSTICS := signoff/diagnostics/rld_core_diagnostics.toml
diagnostics: $(VENV_READY)
	@set -e; for bench in input_pair poles mirror_ratio pd_leakage; do \
		$(SIGNOFF) sim $(DIAGNOSTICS) $$bench --schematic --samples 0 -j $(JOBS) --out build/diagnostics/$$bench; \
	done
	$(SIGNOFF) sim $(DIAGNOSTICS) mirror_ratio --schematic --corner ss_1v60_m20c --samples 40 -j $(JOBS) --out build/diagnostics/mirror_ratio_seeds
	$(SIGNOFF) sim $(DIAGNOSTICS) block_current --schematic --corner tt_1v80_27c --samples 0 -j $(JOBS) --out build/diagnostics/block_current

# One bench at one corner, e.g. make sim BENCH=open_loop CORNER=tt_1v80_27c
BENCH ?= open_loop
CORNER ?= tt_1v80_27c
sim: $(VENV_READY) gds
	$(SIGNOFF) sim signoff/rld_driver.toml $(BENCH) --corner $(CORNER) --samples 0 -j 2 --out build/signoff/sim

# Shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_1v60_85c,ss_1v95_m20c,sf_1v80_27c,fs_1v80_27c,ss_1v60_m20c_rc_low,ff_1v95_85c_rc_high
CROSSING_BENCHES := open_loop follower_step bias_start cm_loop pd_current pd_wake pd_ramp loff_thresholds cm_margin inner_loop
# wake_up_dry carries its own electrode values, so pd_wake runs at the dry point here as well.
crossings: $(VENV_READY) gds
	$(SIGNOFF) sim signoff/crossings/rld_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out build/signoff/rld_crossings

# Datasheet table and curves from a whole run of rld_driver.toml, the records of make characterise
# and the drawn core, outside CI.
# A row that the run has no figure for fails, unless it is named, e.g.
# make datasheet DATASHEET_WITHOUT="--without model_agreement"
RUN ?= build/signoff/rld_driver
DATASHEET_WITHOUT ?=
datasheet: $(VENV_READY)
	$(VENV)/bin/python doc/datasheet_table.py $(RUN)/spec/values.csv signoff/rld_driver.toml doc/datasheet_table.rst $(DATASHEET_WITHOUT)
	$(VENV)/bin/python doc/plots.py --run $(RUN) --characterise $(CHARACTERISE_OUT) --gds build/gds --out doc/plots
# Characterisation of the whole driver, outside CI. Every run goes on after a failure, and
# doc/characterisation_tables.rst records the figures, the failures, and each command with its
# exit status and time.
CHARACTERISE := signoff/characterise/rld_characterise.toml
CHARACTERISE_OUT := build/characterise
CHARACTERISE_RUNS := \
	"$(SIGNOFF) sim $(CHARACTERISE) cm_frequency --samples 0 -j 2 --out $(CHARACTERISE_OUT)/cm_frequency" \
	"$(SIGNOFF) sim $(CHARACTERISE) cm_mains --samples 0 -j 2 --out $(CHARACTERISE_OUT)/cm_mains" \
	"$(SIGNOFF) sim $(CHARACTERISE) follower_step --samples 0 -j 2 --out $(CHARACTERISE_OUT)/follower_step" \
	"$(SIGNOFF) sim $(CHARACTERISE) cm_loop_gain --samples 0 -j 2 --out $(CHARACTERISE_OUT)/cm_loop_gain" \
	"$(SIGNOFF) sim $(CHARACTERISE) cm_loop --corner ss_1v60_m20c --samples 40 -j 2 --out $(CHARACTERISE_OUT)/cm_loop_seeds" \
	"$(SIGNOFF) sim $(DIAGNOSTICS) mirror_ratio --schematic --corner ss_1v60_m20c --samples 40 -j 2 --out $(CHARACTERISE_OUT)/mirror_ratio_seeds"
# Dry electrodes: the body's recovery from a charge step at the grid's dry end and at its least
# margin, resistive 10 kOhm electrodes with 200 pF
CHARACTERISE_RUNS += \
	"$(SIGNOFF) sim $(CHARACTERISE) body_step --samples 0 -j 2 --out $(CHARACTERISE_OUT)/body_step" \
	"$(SIGNOFF) sim $(CHARACTERISE) body_step --at relec=10k --at cbody=200p --samples 0 -j 2 --out $(CHARACTERISE_OUT)/body_step_least"
# Electrode offset: the largest offset held at the dry point with 400 pF, at 50 and 60 Hz and at
# 1.6 and 1.8 V over the corners' process and temperature
CHARACTERISE_RUNS += \
	"$(SIGNOFF) sim $(CHARACTERISE) cm_offset_envelope --at frequency=50,60 --at vdd=1.6,1.8 --samples 0 -j 2 --out $(CHARACTERISE_OUT)/cm_offset_envelope"

characterise: $(VENV_READY) gds
	@mkdir -p $(CHARACTERISE_OUT); : > $(CHARACTERISE_OUT)/commands.txt; status=0; \
	for command in $(CHARACTERISE_RUNS); do \
		echo "== $$command"; \
		start=$$(date +%s); \
		$$command; code=$$?; \
		echo "$$code $$(($$(date +%s) - start)) $$command" >> $(CHARACTERISE_OUT)/commands.txt; \
		test $$code -eq 0 || status=1; \
	done; \
	$(VENV)/bin/python doc/characterisation_tables.py $(CHARACTERISE_OUT) doc/characterisation_tables.rst || status=1; \
	exit $$status

# Lead-off thresholds over 40 fixed seeds at the slow cold corner, outside CI. The bench
# simulates no core, so it needs no GDS.
LOFF_SEEDS := build/characterise/loff_seeds
LOFF_FIGURES := upper_rising_mv upper_falling_mv lower_falling_mv lower_rising_mv hysteresis_mv window_mv
.PHONY: loff_seeds
loff_seeds: $(VENV_READY)
	$(SIGNOFF) sim signoff/rld_driver.toml loff_thresholds --corner ss_1v60_m20c --samples 40 -j 2 --out $(LOFF_SEEDS)
	@set -e; for figure in $(LOFF_FIGURES); do \
		echo "== $$figure"; \
		$(VENV)/bin/python measure/seeds.py $(LOFF_SEEDS) --bench loff_thresholds --corner ss_1v60_m20c --samples 40 --figure $$figure --log post.log; \
	done

clean:
	rm -rf build
