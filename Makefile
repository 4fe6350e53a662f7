PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := supply noise linearity tia_ac offset loop_control loop_tia step function psrr bias

.PHONY: setup sim check test signoff gmid noise-breakdown plots clean

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	touch $@

# WHOLE CIRCUIT AT TYPICAL
sim: setup
	@for bench in $(BENCHES); do \
		signoff sim signoff/tubcell.toml $$bench --corner typical --samples 0 || exit 1; \
	done

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff

gmid: setup
	$(PYTHON) tools/gmid.py

noise-breakdown: setup
	$(PYTHON) tools/noise_breakdown.py fast 10000

plots: setup
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
