# Rutlev: transistor benches, trim and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/rutlev.toml
PLOT_PYTHON = build/plot/bin/python

.PHONY: all trim function test unit signoff crossover crossings clean

all: trim function

trim:
	$(PYTHON) tester/trim.py --corner tt

function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0 --out build/function

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

crossover: $(PLOT_PYTHON)
	$(PLOT_PYTHON) sweeps/crossover.py

# plots need matplotlib, which CI does not install
$(PLOT_PYTHON):
	python3 -m venv build/plot
	$(PLOT_PYTHON) -m pip install --quiet numpy matplotlib

crossings:
	$(PYTHON) sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function

clean:
	rm -rf build
