# sacpll: model, benches and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff design plots clean

all: signoff

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/stamp
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/stamp
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

design: $(VENV)/stamp
	signoff sim signoff/sacpll.toml vco --corner typical
	$(PYTHON) -m model.design --from-values build/signoff/sacpll.sim.vco/spec/vco/typical/run.log

plots: $(VENV)/stamp
	$(PYTHON) -m model.plots

clean:
	rm -rf build
