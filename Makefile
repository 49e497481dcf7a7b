# ==============================================================================
# Makefile: set-up, build, benches and tests of ilmlock
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ilmlock.toml
CORNER  ?= tt_27C_1v80
LOGIC   := build/logic/ilmlock_cosim.so
RTL     := $(wildcard rtl/*.sv)

.PHONY: all setup logic logic-bench models tables test reset loop loop-full lock-plot osc noise restart divq signoff pending doc-plots clean

all: logic

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
build/setup.done: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

setup: build/setup.done

$(LOGIC): $(RTL) ilmlock/logic.py build/setup.done
	$(PYTHON) -c "from ilmlock import logic; logic.build()"

logic: $(LOGIC)

# Verilog-A models of the behavioural loop, compiled by OpenVAF
MODELS := $(patsubst models/%.va,build/models/%.osdi,$(wildcard models/*.va))

build/models/%.osdi: models/%.va
	mkdir -p build/models
	openvaf $< -o $@

models: $(MODELS)

# Verilator bench of the logic around a behavioural loop
BENCH := build/logic/bench/Vilmlock_cosim

$(BENCH): $(RTL) tests/logic/loop_bench.cpp
	mkdir -p build/logic
	verilator --cc --exe --build -j 2 --top-module ilmlock_cosim -Mdir build/logic/bench \
		-o Vilmlock_cosim $(RTL) tests/logic/loop_bench.cpp

logic-bench: $(BENCH)

# Regenerates the committed gm/ID and delay tables from kit sweeps.
tables: build/setup.done
	$(PYTHON) -m ilmlock.tables

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: build/setup.done
	$(PYTHON) -m pytest -q tests

# Icarus reset test of the logic, run by signoff as the bench reset.
reset:
	mkdir -p build/logic/reset
	iverilog -g2012 -Wall -o build/logic/reset/reset_tb.vvp tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset/reset_tb.vvp

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------
# The loop bench at typical: settling run on the fitted DCO, then the
# transistor step run against the model.
LOOP_DIR := build/loop/tt_27C_1v80
FULL_DIR ?= build/loop/full

loop: $(LOGIC) models
	$(PYTHON) -m ilmlock.loop --typical $(LOOP_DIR)

# The whole transistor loop at typical until 64 cycles in the tracking gear,
# three to five CPU hours.
loop-full: $(LOGIC) models
	$(PYTHON) -m ilmlock.loop --full $(FULL_DIR)

# Redraws the loop bench's plot from its last run.
lock-plot:
	$(PYTHON) -m ilmlock.loop --plot $(LOOP_DIR)

osc: build/setup.done
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0

# Phase-noise estimate of the DCO, 4 to 10 CPU minutes a corner by the machine's load.
noise: build/setup.done
	signoff sim $(CONFIG) noise --corner $(CORNER) --samples 0

restart divq: build/setup.done
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Block benches at the crossings of the ranges, one run at a time, about an
# hour and a half. A failing run is kept in the summary and the next one
# goes on. The oscillator's range ends also run hot at high supply, where
# the top of the banks sits lowest, and fast and cold at low supply, where
# the bottom sits highest.
CROSSINGS      := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
BAND_CROSSINGS := $(CROSSINGS) ff_125C_1v89 tt_125C_1v89 ss_125C_1v89 ff_n40C_1v71
CROSSING_RUNS  := $(foreach corner,$(CROSSINGS),$(foreach bench,dco chain div16 restart bbpd phdet,$(bench):$(corner))) \
                  $(foreach corner,$(BAND_CROSSINGS),band:$(corner))
.PHONY: crossings band-crossings
crossings: build/setup.done
	@$(MAKE) -s crossing-runs RUNS="$(CROSSING_RUNS)"

band-crossings: build/setup.done
	@$(MAKE) -s crossing-runs RUNS="$(foreach corner,$(BAND_CROSSINGS),band:$(corner))"

.PHONY: crossing-runs
crossing-runs:
	@test -n "$(strip $(RUNS))" || { echo "crossing-runs: no RUNS given"; exit 1; }
	mkdir -p build/crossings
	status=0; for run in $(RUNS); do bench=$${run%%:*}; corner=$${run#*:}; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 || status=1; \
	  grep -h "^row\|^$$bench " build/crossings/$$bench-$$corner.log || echo "$$bench $$corner: no result"; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: $(LOGIC)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Datasheet plots from the last signoff run, and the whole loop's plot
# from the last make loop-full where there is one.
doc-plots:
	$(PYTHON) -m ilmlock.docplots build/signoff/ilmlock doc
	@if [ -f $(FULL_DIR)/lock_full.png ]; then cp $(FULL_DIR)/lock_full.png doc/lock_full_tt_27C_1v80.png; \
	else echo "doc-plots: no $(FULL_DIR)/lock_full.png, so doc/lock_full_tt_27C_1v80.png stays as it is"; fi

clean:
	rm -rf build
