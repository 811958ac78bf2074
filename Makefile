SIGNOFF ?= signoff
CONFIG ?= signoff/clavenn.toml
JOBS ?= 8
PYTHON ?= python3
RUNS ?= build/runs

.PHONY: setup test unit signoff lock cycles vco logic behavioural design-point plots crossings crossings-model

test: setup unit signoff

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# THE TYPICAL LOCK RUN
lock: setup
	$(SIGNOFF) sim $(CONFIG) lock --corner tt

cycles:
	$(SIGNOFF) sim $(CONFIG) cycles --corner tt

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner tt

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

behavioural:
	mkdir -p $(RUNS)/behavioural
	cp benches/lock_behavioural.sp $(RUNS)/behavioural/
	cd $(RUNS)/behavioural && ngspice -b lock_behavioural.sp > run.log
	$(PYTHON) benches/loopmeas.py $(RUNS)/behavioural/lock_behavioural.dat --columns 3 --level 0.5

design-point:
	for bench in vco pump lpf; do $(SIGNOFF) sim $(CONFIG) $$bench --corner ss --out $(RUNS)/ss_$$bench || exit 1; done
	$(PYTHON) model/design_point.py --runs $(RUNS)/ss_vco $(RUNS)/ss_pump $(RUNS)/ss_lpf

plots:
	$(PYTHON) scripts/plot_tuning.py $(CONFIG)
	$(PYTHON) scripts/plot_lock.py $(CONFIG)
	$(PYTHON) scripts/plot_phase_noise.py

# Each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py --config $(CONFIG)

# The model bench at the crossings, outside CI; writes doc/crossings-model.md
crossings-model:
	$(PYTHON) scripts/crossings.py --config $(CONFIG) --benches model --out build/crossings_model --doc doc/crossings-model.md
