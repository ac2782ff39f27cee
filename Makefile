# sacpll: model, benches and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff design plots ring-tables plots-tuning clean

all: signoff

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/stamp lint
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/stamp
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

design: $(VENV)/stamp
	signoff sim signoff/sacpll.toml vco --corner typical
	$(PYTHON) -m model.design --from-values build/signoff/sacpll.sim.vco/spec/vco/typical/run.log

plots: $(VENV)/stamp
	$(PYTHON) -m model.plots

# Whole loop on transistors from a 3 ns phase error, three corners side by side.
# The loop bench runs first for each corner's header and cells. The whole loop
# runs even when a row of that bench fails, since its figures are wanted then too.
LOOP_RUNS := build/loop_full/bench/spec/loop

.PHONY: loop-full
loop-full: $(VENV)/stamp
	-signoff sim signoff/sacpll.toml loop --corner typical,slow,fast --out build/loop_full/bench
	@status=0; pids=""; for corner in typical slow fast; do \
	  mkdir -p build/loop_full/$$corner; \
	  $(PYTHON) -m benches.pll_bench loop --full --run-folder $(LOOP_RUNS)/$$corner --out build/loop_full/$$corner \
	    > build/loop_full/$$corner/figures.txt 2> build/loop_full/$$corner/bench.log & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in typical slow fast; do echo "== $$corner"; cat build/loop_full/$$corner/figures.txt; done; \
	exit $$status

ring-tables: $(VENV)/stamp
	signoff sim signoff/sacpll.toml vco --corner typical,slow,fast -j 2
	$(PYTHON) -m model.ring_tables

plots-tuning: $(VENV)/stamp
	$(PYTHON) -m model.plot_tuning

# Phase noise by source, from the model bench's slow run folder
.PHONY: plots-noise
plots-noise: $(VENV)/stamp
	$(PYTHON) -m model.plot_noise

# Calibration logic
RTL := rtl/sacpll_sync.sv rtl/sacpll_counter.sv rtl/sacpll_watchdog.sv rtl/sacpll_trim.sv rtl/sacpll_logic.sv

.PHONY: lint logic-bench reset-test

lint:
	verilator --lint-only -Wall --top-module sacpll_logic $(RTL)
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang $(RTL); synth -top sacpll_logic"

logic-bench: $(VENV)/stamp
	$(PYTHON) -m benches.logic.run

reset-test:
	mkdir -p build/reset
	iverilog -g2012 -o build/reset/tb_reset $(RTL) benches/reset/tb_reset.sv
	vvp -n build/reset/tb_reset

clean:
	rm -rf build
