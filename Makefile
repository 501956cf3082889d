# Band-pass channel: corner sets and tests

ROW_BENCHES := trim reach q noise thd power function stability startup nodes model
BLOCK_BENCHES := ota core buffer bias dac qratio
CROSSING_BENCHES := trim reach q thd power startup stability
CROSSING_CORNERS := sf_cold_low sf_cold_high sf_hot_low sf_hot_high fs_cold_low fs_cold_high fs_hot_low fs_hot_high \
	ss_hot_low ff_cold_high
SIGNOFF := signoff
PYTHON := python3
# klayout.db lives in the EDA Python
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := bpf_core fdac qdac bias_tree sf_buf slice_kick
# every drawn block on its own, then the channel and the junction condition
CONFIGS := $(LAYOUT_CELLS:bpf_core=core) channel junction
# The bank runs beside them on four cores, since each of its whole-bank netlists takes about 4.5 GB in ngspice.
# The bank's THD, whose decks hold one slice and take under 1 GB each, runs after both on every core.
BANK_JOBS := 4
OTHER_JOBS := 4
THD_JOBS := $(shell nproc)

.PHONY: typical slow fast extremes mc crossings mc200 thd-sweep noise-density overload blocks layout test setup \
	trim-table bank bank-tables plots clean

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

# The crossings of the specification's ranges, outside CI; doc/crossings.md records them
crossings: setup layout
	@mkdir -p build; : > build/crossings.log
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(BLOCK_BENCHES) $(CROSSING_BENCHES); do \
	    { $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
	      || echo "FAILED $$bench $$corner"; } 2>&1 | tee -a build/crossings.log; done; done
	$(PYTHON) benches/crossings_report.py build/crossings.log --runs build/crossings --benches "$(CROSSING_BENCHES)" \
	  --blocks "$(BLOCK_BENCHES)" --output doc/crossings.md
	@! grep -q '^FAILED' build/crossings.log

# Records too long for CI. Each target writes its own section of doc/records.md from its log in build/records.
RECORD_JOBS := 2
THD_SWEEP_CORNERS := typical,slow_cold,fast_hot
OVERLOAD_CORNERS := typical,fast_hot

# One signoff sim into a record's log with its command and wall time: log, bench, corners, run folder, options.
# A failed run is logged as FAILED, so the report still writes the section and then fails.
record_sim = run="$(SIGNOFF) sim benches/records.toml $(2) --corner $(3)$(if $(5), $(5)) -j $(RECORD_JOBS) \
	--out build/records/$(4)"; echo "\$$ $$run" >> $(1); start=$$(date +%s); \
	{ $$run || echo "FAILED $(2) $(3)"; } 2>&1 | tee -a $(1); echo "elapsed $$(( $$(date +%s) - start )) s" >> $(1)

mc200: setup layout
	@mkdir -p build/records; : > build/records/mc200.log
	@$(call record_sim,build/records/mc200.log,trim,typical,mc200,--samples 200)
	$(PYTHON) benches/records_report.py mc200 build/records/mc200.log --output doc/records.md

thd-sweep: setup layout
	@mkdir -p build/records; : > build/records/thd_sweep.log
	@$(call record_sim,build/records/thd_sweep.log,thd_sweep,$(THD_SWEEP_CORNERS),thd_sweep)
	$(PYTHON) benches/records_report.py thd-sweep build/records/thd_sweep.log --output doc/records.md \
	  --csv build/records/thd_sweep.csv

noise-density: setup layout
	@mkdir -p build/records; : > build/records/noise_density.log
	@$(call record_sim,build/records/noise_density.log,noise_density,typical,noise_density)
	$(PYTHON) benches/records_report.py noise-density build/records/noise_density.log --output doc/records.md \
	  --csv build/records/noise_density.csv

overload: setup layout
	@mkdir -p build/records; : > build/records/overload.log
	@$(call record_sim,build/records/overload.log,overload,$(OVERLOAD_CORNERS),overload)
	$(PYTHON) benches/records_report.py overload build/records/overload.log --output doc/records.md

layout: setup $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/bpf_core.gds: cells/ota_bd.spice

build/gds/%.gds: layout/%.py layout/primitives.py cells/%.spice
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/$*.py $@

# The nominal ratio table of the trim procedure, from the typical transistor run
trim-table: setup
	$(PYTHON) model/make_trim_table.py

# The bank of twelve at the typical corner, and each channel's trim table from the bank at all 32 codes
BANK_BENCHES := trim trimmed noise dac_ch01 dac_ch12 startup
BANK_THD_BENCHES := thd_a thd_b thd_c thd_d

bank: setup layout
	@for bench in $(BANK_BENCHES); do $(SIGNOFF) sim signoff/bank.toml $$bench --corner typical -j 1 || exit 1; done
	@for bench in $(BANK_THD_BENCHES); do $(SIGNOFF) sim signoff/bank_thd.toml $$bench --corner typical -j 1 || exit 1; done

bank-tables: setup layout
	$(PYTHON) model/make_trim_table.py --bank

# The datasheet's plots, each from its own runs in build/plots; doc/plots/README.md names them
plots: setup layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/make_plots.py --run --layout-python $(LAYOUT_PYTHON)

test: setup layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build; status=0; \
	  { start=$$(date +%s); $(SIGNOFF) run signoff/bank.toml -j $(BANK_JOBS); code=$$?; \
	    echo "bank wall time: $$(( $$(date +%s) - start )) s"; exit $$code; } > build/bank_run.log 2>&1 & bank=$$!; \
	  for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml -j $(OTHER_JOBS) || status=1; done; \
	  wait $$bank || status=1; cat build/bank_run.log; \
	  $(SIGNOFF) run signoff/bank_thd.toml -j $(THD_JOBS) || status=1; \
	  echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

setup:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed; the project needs it"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed; the project needs it"; exit 1; }
	@for tool in magic netgen; do command -v $$tool >/dev/null || { echo "$$tool is not installed; the project needs it"; exit 1; }; done
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --quiet klayout

clean:
	rm -rf build
