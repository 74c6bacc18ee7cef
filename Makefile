# Rutlev: layout, transistor benches, trim and sign-off

PYTHON ?= python3
# the layout scripts need the klayout module, which .ci/run installs in its venv
LAYOUT_PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/rutlev.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PLOT_PYTHON = build/plot/bin/python

.PHONY: all trim function test unit signoff layout layout-picture extract crossover crossings mismatch-held settle-tail datasheet clean

all: trim function

trim: extract
	$(PYTHON) tester/trim.py --corner tt

function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0 --out build/function

test: unit signoff

unit: extract
	$(PYTHON) -m pytest -q tests

# every configuration runs, and a failed one fails the target after the others have run
signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

layout:
	$(LAYOUT_PYTHON) layout/rutlev_input.py

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

# the project's own scripts simulate this netlist, never the input stage's bare schematic
extract: layout
	$(SIGNOFF) extract signoff/rutlev_input.toml rutlev_input

crossover: $(PLOT_PYTHON) extract
	$(PLOT_PYTHON) sweeps/crossover.py

# plots need matplotlib, which CI does not install
$(PLOT_PYTHON):
	python3 -m venv build/plot
	$(PLOT_PYTHON) -m pip install --quiet numpy matplotlib

crossings: extract
	$(PYTHON) sweeps/crossings.py --bench openloop --bench settle --bench startup --bench idd --bench function

mismatch-held: extract
	$(PYTHON) sweeps/mismatch_held.py

settle-tail: extract
	$(PYTHON) sweeps/settle_tail.py --corner slow_cold

# The sign-off run hashes the GDS, and make layout writes it anew with a fresh time stamp, so the datasheet
# extracts the GDS that sign-off ran on and never redraws it.
datasheet: $(PLOT_PYTHON) build/plot/klayout.stamp
	@test -f build/gds/rutlev_input.gds || { echo "datasheet: no build/gds/rutlev_input.gds, run make signoff first" >&2; exit 1; }
	$(SIGNOFF) extract signoff/rutlev_input.toml rutlev_input
	$(PLOT_PYTHON) sweeps/characterise.py
	$(PLOT_PYTHON) doc/datasheet.py

# klayout.db reads the drawn stage's area
build/plot/klayout.stamp: $(PLOT_PYTHON)
	$(PLOT_PYTHON) -c "import klayout.db" 2>/dev/null || $(PLOT_PYTHON) -m pip install --quiet klayout
	touch $@

clean:
	rm -rf build
