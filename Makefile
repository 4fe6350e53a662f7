PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := supply noise linearity tia_ac offset ends_offset loop_control loop_tia kick step function ends hold sleep range switches psrr bias leakage model

.PHONY: setup sim check test layout rules signoff gmid noise-breakdown plots crossings chrono datasheet clean

# KIT
# Every goal that draws or simulates stops here, before anything runs, when the kit is missing.
KIT := $(PDK_ROOT)/ihp-sg13g2
KIT_GOALS := sim layout rules signoff check gmid noise-breakdown plots chrono crossings
ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds the kit, $$PDK_ROOT/ihp-sg13g2)
else ifeq ($(wildcard $(KIT)),)
$(error no kit at $(KIT); PDK_ROOT must name the folder that holds the kit, $$PDK_ROOT/ihp-sg13g2)
endif
endif

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	touch $@

# WHOLE CIRCUIT AT TYPICAL
sim: layout
	@for bench in $(BENCHES); do \
		signoff sim signoff/tubcell.toml $$bench --corner typical --samples 0 || exit 1; \
	done

# DRAWN BLOCKS
# Every script in layout/ but the shared primitives draws one block into build/gds/.
BLOCKS := $(basename $(notdir $(filter-out layout/draw.py,$(wildcard layout/*.py))))

layout: setup
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

# bias and the header hold PMOS alone, so LU.b has no N+ area to measure there.
PMOS_ONLY := bias supply_switch

rules: layout
	@for block in $(BLOCKS); do \
		option=; case " $(PMOS_ONLY) " in *" $$block "*) option=--pmos-only;; esac; \
		echo "== rules $$block"; \
		$(PYTHON) tools/rules.py build/gds/$$block.gds $$option || exit 1; \
	done

# TESTS AND SIGN-OFF
test: setup
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

check: test rules signoff

gmid: setup
	$(PYTHON) tools/gmid.py

noise-breakdown: setup
	$(PYTHON) tools/noise_breakdown.py fast 10000

plots: layout
	$(PYTHON) tools/plots.py
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py --picture || exit 1; done

# DATASHEET TABLE FROM THE LAST WHOLE SIGN-OFF RUN
datasheet: setup
	$(PYTHON) tools/datasheet.py

# MODEL RECORDS, OUTSIDE CI
chrono: layout
	$(PYTHON) tools/chrono.py

# CROSSINGS, OUTSIDE CI
# Every pair runs, and a missed row or a failed run turns the exit status at the end.
crossings: setup
	@status=0; \
	for corner in slow_cold fast_hot_low_supply slow_mos_fast_passives fast_mos_slow_passives; do \
		for bench in bias loop_control loop_tia kick hold; do \
			signoff sim crossings/crossings.toml $$bench --corner $$corner --schematic -j 2 \
				--out build/crossings/$$bench.$$corner || status=1; \
		done; \
	done; \
	exit $$status

clean:
	rm -rf build
