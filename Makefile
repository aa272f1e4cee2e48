PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
STAMP := build/.requirements

.PHONY: setup build test run signoff corners clean

setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

build: setup
	sh scripts/build_sh_ctrl.sh

test: build
	$(PYTHON) -m pytest -q tests

# the whole channel at tt: eight levels written and read back
run: build
	signoff sim signoff/channel.toml function --corner tt

signoff: build
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
