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

# and the channel's loops testbench at the crossings of benches/crossings.toml, grouped by supply; each run
# names its supply with --at, so that the rows with a supply of their own run once. signoff sim exits 1
# when a row is missed there, which is a result to record, and 2 when it cannot run.
CROSSING_LOOPS := 1.7:ff_hot_lv,ff_hot_lv_low,ss_hot_low 1.8:sf,fs 1.9:ss_cold_hv

# and the channel's step testbench, both step directions, at each locked corner's transistors and passives
# with the supply at both ends and the temperature at both ends
CROSSING_STEP := --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.7,1.9 --at temp=-40,125

# and at the crossings of passives against transistors, ss on the low passives and ff on the high ones,
# with the supply and the temperature at both ends; benches/crossings.toml holds the row settling_ss_hot_low
CROSSING_STEP_PASSIVES := --corner ss_hot_low,ff_hot_lv --at vdd=1.7,1.9 --at temp=-40,125

crossings: layout
	mkdir -p build/crossings
	signoff extract signoff/zvs_core.toml > build/crossings/extract.log
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		$(PYTHON) scripts/block_run.py $$bench $$corner --layout > build/crossings/$$bench.$$corner.txt 2>&1 \
			&& echo "$$bench $$corner: ran" || { echo "$$bench $$corner: FAILED"; status=1; }; \
	done; done; \
	for group in $(CROSSING_LOOPS); do vdd=$${group%%:*}; corners=$${group#*:}; \
		signoff sim benches/crossings.toml loops --corner $$corners --at vdd=$$vdd --out build/crossings/loops_$$vdd \
			-j 3 > build/crossings/loops.$$vdd.txt 2>&1; code=$$?; \
		[ $$code -le 1 ] && echo "loops $$corners: ran" || { echo "loops $$corners: FAILED"; status=1; }; \
	done; \
	signoff sim benches/crossings.toml step $(CROSSING_STEP) --out build/crossings/step -j 3 \
		> build/crossings/step.txt 2>&1; code=$$?; \
	[ $$code -le 1 ] && echo "step: ran" || { echo "step: FAILED"; status=1; }; \
	signoff sim benches/crossings.toml step $(CROSSING_STEP_PASSIVES) --out build/crossings/step_passives -j 3 \
		> build/crossings/step_passives.txt 2>&1; code=$$?; \
	[ $$code -le 1 ] && echo "step at crossed passives: ran" || { echo "step at crossed passives: FAILED"; status=1; }; \
	exit $$status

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
CROSSING_SAMPLES ?= 32
JOBS ?=

# the offset figure over more seeds than its row takes, outside CI, into build/offset-stats and the offset note,
# then the first seeds at each crossing that offset_stats.py lists, against tt on the same seeds.
# Each run names its corner's temperature with --at, so that the offset rows with and without a
# temperature of their own share one set of samples. signoff sim exits 1 when the sigma misses a row's limit,
# and the statistic is still wanted then, so exit 1 is let through. offset_stats.py refuses the runs
# unless every seed printed its figure and signoff wrote the sigma.
offset-stats: setup layout
	rm -rf build/offset-stats
	signoff sim signoff/channel.toml offset --corner tt --at temp=27 --samples $(SAMPLES) --out build/offset-stats \
		$(if $(JOBS),-j $(JOBS)) || [ $$? -eq 1 ]
	@for item in $$($(PYTHON) scripts/offset_stats.py --crossings); do corner=$${item%%:*}; \
		signoff sim benches/crossings.toml offset --corner $$corner --at temp=$${item#*:} \
			--samples $(CROSSING_SAMPLES) --out build/offset-stats/crossings/$$corner \
			$(if $(JOBS),-j $(JOBS)) > build/offset-stats/crossings.$$corner.txt 2>&1 || [ $$? -eq 1 ] || exit 1; \
	done
	$(PYTHON) scripts/offset_stats.py build/offset-stats $(SAMPLES) $(CROSSING_SAMPLES)
