PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
NPROC := $(shell nproc)

export PDK_ROOT ?= /opt/pdk

# bash for pipefail, so a failing signoff is not hidden by tee
SHELL := /bin/bash

.PHONY: all venv views test clean

all: $(VENV)/.installed
	$(PYTHON) -m uxsf.build -j $(NPROC)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -r requirements.txt
	touch $@

# the committed LEF, compared by signoff with the rebuilt one
views: all
	cp build/lef/*.lef lef/

test: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	set -o pipefail; signoff run signoff/uxsyncflop.toml 2>&1 | tee build/signoff.log

clean:
	rm -rf build
