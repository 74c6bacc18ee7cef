# Rutlev: layout, transistor benches, trim and sign-off

PYTHON ?= python3
# the layout scripts need the klayout module, which .ci/run installs in its venv
LAYOUT_PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/rutlev.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PLOT_PYTHON = build/plot/bin/python

.PHONY: all trim function model-trim test unit model-check signoff layout layout-picture extract crossover crossings mismatch-held offset-shares settle-tail headroom tail-knee enable-modes datasheet clean

all: trim function model-trim

trim: extract
	$(PYTHON) tester/trim.py --corner tt

function: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0 --out build/function

# the production trim on the model, fitted from the extracted stage at tt
model-trim: extract
	$(PYTHON) tester/trim.py --model --corner tt

test: unit model-check signoff

unit: extract
	$(PYTHON) -m pytest -q tests

# the model builds in both simulators with every warning on; Icarus prints nothing when it is clean
MODEL_SOURCES = model/rutlev.sv model/rutlev_tb.sv
model-check:
	mkdir -p build/model-check
	iverilog -g2012 -Wall -s rutlev_tb -o build/model-check/rutlev_tb.vvp $(MODEL_SOURCES) > build/model-check/iverilog.log 2>&1; \
	  status=$$?; cat build/model-check/iverilog.log; test $$status -eq 0 -a ! -s build/model-check/iverilog.log
	verilator --binary --timing -Wall --top-module rutlev_tb --Mdir build/model-check/verilator -o rutlev_tb $(MODEL_SOURCES) > build/model-check/verilator.log 2>&1 || \
	  { cat build/model-check/verilator.log; exit 1; }
	@echo "model-check: Icarus and Verilator build the model with no warning"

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

# offset sigma at 0.5 V and VDD - 0.5 V with mismatch on one device group at a time (doc/offset.md)
offset-shares: extract
	$(PYTHON) sweeps/offset_shares.py

settle-tail: extract
	$(PYTHON) sweeps/settle_tail.py --corner slow_cold

# operating point of every device at the headroom cases, written to doc/headroom.md
headroom: extract
	$(PYTHON) sweeps/headroom.py

# where the P tail leaves saturation against the N pair's turn-on, written to doc/tail_knee.md
tail-knee: extract
	$(PYTHON) sweeps/tail_knee.py

# EN mode changes and the open loop beside a disabled neighbour at every corner, written to doc/enable_modes.md
enable-modes: extract
	$(PYTHON) sweeps/enable_modes.py

# the datasheet reads the last `make signoff` and fails when that run is older than the sources
datasheet: $(PLOT_PYTHON) build/plot/klayout.stamp extract
	$(PLOT_PYTHON) sweeps/characterise.py
	$(PLOT_PYTHON) doc/datasheet.py

# klayout.db reads the drawn stage's area
build/plot/klayout.stamp: $(PLOT_PYTHON)
	$(PLOT_PYTHON) -c "import klayout.db" 2>/dev/null || $(PLOT_PYTHON) -m pip install --quiet klayout
	touch $@

clean:
	rm -rf build
