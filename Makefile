PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
NPROC := $(shell nproc)

export PDK_ROOT ?= /opt/pdk

# bash for pipefail, so a failing signoff is not hidden by tee
SHELL := /bin/bash

.PHONY: all venv views test clean quicklook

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

# rise and fall balance of the built cells, one ngspice run a deck and corner
QUICKLOOK_CORNERS := tt:1.8:25 ss:1.6:100
quicklook: all
	mkdir -p build/quicklook
	for deck in benches/quicklook/*.sp; do \
	    signoff extract signoff/uxsyncflop.toml $$(basename $$deck .sp | cut -d_ -f2-) > /dev/null || exit 1; \
	    for corner in $(QUICKLOOK_CORNERS); do \
	        IFS=: read process vdd temp <<< "$$corner"; \
	        out=build/quicklook/$$(basename $$deck .sp)_$$process.sp; \
	        sed -e "s#@PDK_ROOT@#$(PDK_ROOT)#" -e "s#@ROOT@#$(CURDIR)#" -e "s#@PROCESS@#$$process#" -e "s#@VDD@#$$vdd#" \
	            -e "s#@TEMP@#$$temp#" $$deck > $$out; \
	        (cd build/quicklook && OMP_NUM_THREADS=1 ngspice -b $$(basename $$out)) 2>&1 | grep -E "^(tcq|tpd)_" \
	            | sed "s#^#$$process $$(basename $$deck .sp): #" \
	            || exit 1; \
	    done; \
	done
