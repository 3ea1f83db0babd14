SPEC := specs/sar10.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV)/bin/pip install -q -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(VENV)/bin/wetcap build $(SPEC)

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/sar10.toml

clean:
	rm -rf build

.PHONY: all build test signoff clean
