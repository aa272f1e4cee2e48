PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
STAMP := build/.requirements

.PHONY: setup build test run signoff crossings clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

build: setup
	sh scripts/build_sh_ctrl.sh

test: build
	$(PYTHON) -m pytest -q tests

# the whole channel at tt: eight levels written and read back
run: build layout
	signoff sim signoff/channel.toml function --corner tt

signoff: build layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# each block's shortest testbenches where the ranges cross, outside CI; results in build/crossings
CROSSING_CORNERS := ss_cold_hv ff_hot_lv sf fs
CROSSING_BENCHES := bias_op input_dc input_step core_op core_step core_hold

crossings: layout
	mkdir -p build/crossings
	signoff extract signoff/zvs_core.toml > build/crossings/extract.log
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		$(PYTHON) scripts/block_run.py $$bench $$corner --layout > build/crossings/$$bench.$$corner.txt 2>&1 \
			&& echo "$$bench $$corner: ran" || { echo "$$bench $$corner: FAILED"; status=1; }; \
	done; done; exit $$status

clean:
	rm -rf build

LAYOUT_SCRIPTS := layout/zvs_core.tcl
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: build/layout/zvs_core.gds

# magic exits with 0 after an error in the script, so the target checks that the gds was written
build/layout/zvs_core.gds: $(LAYOUT_SCRIPTS)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/zvs_core.tcl < /dev/null > build/layout/zvs_core.log 2>&1
	test -s $@ || { tail -20 build/layout/zvs_core.log; exit 1; }

layout-plot: doc/plots/zvs_core_layout.png

doc/plots/zvs_core_layout.png: build/layout/zvs_core.gds scripts/layout_plot.py
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/zvs_core.gds $@

.PHONY: flow

# sh_ctrl through the stock OpenROAD flow into build/flow, timed at its slow and fast views
flow:
	$(PYTHON) scripts/flow_sh_ctrl.py

.PHONY: datasheet records

MODEL_PARAMETERS := build/signoff/channel/spec/model/tt/model_parameters.json

# the model's long records, then the tables, curves and README results of the last full run
datasheet: records
	$(PYTHON) scripts/datasheet.py build/signoff/channel

records: setup
	$(PYTHON) scripts/model_records.py $(MODEL_PARAMETERS)

.PHONY: offset-stats

SAMPLES ?= 300
JOBS ?=

# the offset figure over more seeds than its row takes, outside CI, into build/offset-stats and the offset note
# signoff sim exits 1 when the sigma misses the row's limit, and the statistic is still wanted then, so exit 1
# is let through. offset_stats.py refuses the run unless every seed printed its figure and signoff wrote the sigma.
offset-stats: setup layout
	rm -rf build/offset-stats
	signoff sim signoff/channel.toml offset --corner tt --samples $(SAMPLES) --out build/offset-stats \
		$(if $(JOBS),-j $(JOBS)) || [ $$? -eq 1 ]
	$(PYTHON) scripts/offset_stats.py build/offset-stats $(SAMPLES)
