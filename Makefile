# ==============================================================================
# Makefile: set-up, build, benches and tests of ilmlock
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ilmlock.toml
CORNER  ?= tt_27C_1v80
LOGIC   := build/logic/ilmlock_cosim.so
RTL     := $(wildcard rtl/*.sv)

.PHONY: all setup logic tables test stand-in reset loop osc restart divq signoff pending doc-plots clean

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

# Regenerates the committed gm/ID and delay tables from kit sweeps.
tables: build/setup.done
	$(PYTHON) -m ilmlock.tables

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: build/setup.done
	$(PYTHON) -m pytest -q tests --ignore=tests/long

# Closes the loop on behavioural stand-ins, about 35 CPU minutes.
stand-in: $(LOGIC)
	$(PYTHON) -m pytest -q tests/long

# Icarus reset test of the logic, run by signoff as the bench reset.
reset:
	mkdir -p build/logic/reset
	iverilog -g2012 -Wall -o build/logic/reset/reset_tb.vvp tests/logic/reset_tb.sv $(RTL)
	vvp -n build/logic/reset/reset_tb.vvp

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------
# The typical transistor loop, about 75 to 110 CPU minutes.
loop: $(LOGIC)
	$(PYTHON) -m ilmlock.loop --typical
	cp build/loop/tt_27C_1v80/lock.png doc/lock_tt_27C_1v80.png

osc: build/setup.done
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0

restart divq: build/setup.done
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: $(LOGIC)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Datasheet plots from the last signoff run.
doc-plots:
	$(PYTHON) -m ilmlock.docplots build/signoff/ilmlock doc

clean:
	rm -rf build
