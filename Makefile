# Band-pass channel: corner sets and tests

ROW_BENCHES := trim reach q noise thd power function stability startup
BLOCK_BENCHES := ota core buffer bias dac qratio
SIGNOFF := signoff
PYTHON := python3

.PHONY: typical slow fast extremes mc crossings blocks test setup trim-table clean

typical: setup
	@for bench in $(ROW_BENCHES); do $(SIGNOFF) sim signoff/channel.toml $$bench --corner typical || exit 1; done

slow: setup
	@for bench in $(ROW_BENCHES); do $(SIGNOFF) sim signoff/channel.toml $$bench --corner slow_cold || exit 1; done

fast: setup
	@for bench in $(ROW_BENCHES); do $(SIGNOFF) sim signoff/channel.toml $$bench --corner fast_hot || exit 1; done

extremes: setup
	@for corner in slow_cold_caplow fast_hot_lowvdd_caphigh; do \
	  for bench in $(ROW_BENCHES); do $(SIGNOFF) sim signoff/channel.toml $$bench --corner $$corner || exit 1; done; done

mc: setup
	$(SIGNOFF) sim signoff/channel.toml trim --corner typical --samples 20
	$(SIGNOFF) sim signoff/channel.toml dac --corner typical --samples 20

blocks: setup
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim signoff/channel.toml $$bench --corner typical || exit 1; done

# The nominal ratio table of the trim procedure, from the typical transistor run
trim-table: setup
	$(PYTHON) model/make_trim_table.py

test: setup
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/channel.toml
	$(SIGNOFF) run signoff/junction.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed; the project needs it"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed; the project needs it"; exit 1; }

clean:
	rm -rf build
