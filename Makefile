SPEC := specs/sar10.toml
# array sizes signed off as cells of their own beside the product
ARRAYS := specs/cdac_100ff.toml specs/cdac_12um.toml specs/cdac_3p6.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
WORKERS ?= 2
# every layout the build draws
DRAWN := $(notdir $(ARRAYS:.toml=)) cdac comparator sampler dacsw selfclk

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# run as a module from the project's root, so that a copy of the project builds from its own sources
build: $(VENV)/installed
	$(PYTHON) -m wetcap.cli build $(SPEC) --workers $(WORKERS)
	for spec in $(ARRAYS); do $(PYTHON) -m wetcap.cli array $$spec || exit 1; done

# every drawn cell gets the latch-up, wide-metal and via-landing measurements
rules: $(VENV)/installed
	$(PYTHON) rules/shield.py build/gds/cdac.gds
	for spec in $(ARRAYS); do $(PYTHON) rules/shield.py build/gds/$$(basename $$spec .toml).gds || exit 1; done
	for cell in $(DRAWN); do $(PYTHON) rules/latchup.py build/gds/$$cell.gds || exit 1; done
	for cell in $(DRAWN); do $(PYTHON) rules/wide_metal.py build/gds/$$cell.gds || exit 1; done
	for cell in $(DRAWN); do $(PYTHON) rules/via_landing.py build/gds/$$cell.gds || exit 1; done

# the array alone, for a check that needs no switch sized from it
array: $(VENV)/installed
	$(PYTHON) -m wetcap.cli build $(SPEC) --only "netlist cdac,layout cdac"

shield: array
	$(PYTHON) rules/shield.py build/gds/cdac.gds

carries: $(VENV)/installed
	signoff extract signoff/sar10.toml cdac sampler comparator
	$(PYTHON) -m wetcap.cli carries build/extracted/cdac.spice build/extracted/sampler.spice build/extracted/comparator.spice

# the comparator's noise against a hand calculation from gm, load capacitance and integration time
second-method: $(VENV)/installed
	$(PYTHON) -m pytest -q tests/test_comparator.py -k hand_calculation

# the files whose benches run longest go to pytest runs of their own beside the main one, one run a group (files
# joined by commas); their output follows the main run's
PYTEST := $(PYTHON) -m pytest -q -p no:cacheprovider
TEST_GROUPS := tests/test_comparator.py tests/test_hold.py tests/test_selfclk.py tests/test_dacsw.py tests/test_walk.py \
	tests/test_dacsw_layout.py,tests/test_parallel_build.py
comma := ,

test: $(VENV)/installed
	@mkdir -p build
	@pids=""; index=0; \
	for group in $(TEST_GROUPS); do \
		index=$$((index + 1)); \
		$(PYTEST) $$(echo $$group | tr , ' ') > build/test-$$index.txt 2>&1 & pids="$$pids $$!"; \
	done; \
	$(PYTEST) $(addprefix --ignore=,$(subst $(comma), ,$(TEST_GROUPS))); status=$$?; \
	index=0; \
	for pid in $$pids; do \
		index=$$((index + 1)); \
		wait $$pid || status=1; \
		cat build/test-$$index.txt; \
	done; \
	exit $$status

signoff: build
	signoff run signoff/sar10.toml

clean:
	rm -rf build

.PHONY: all build array rules shield carries second-method test signoff clean
