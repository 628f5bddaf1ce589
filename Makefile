PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
NPROC := $(shell nproc)

export PDK_ROOT ?= /opt/pdk

# bash for pipefail, so a failing signoff is not hidden by tee
SHELL := /bin/bash

.PHONY: all cells charz lib venv views test clean quicklook

all: cells
	$(MAKE) -j$(NPROC) lib

cells: $(VENV)/.installed
	$(PYTHON) -m uxsf.build -j $(NPROC)

# characterisation, one job a table, cell and corner, listed longest first so that
# make -j starts the synchroniser's jobs before the others
CORNERS := ss_100C_1v60 tt_025C_1v80
FLOPS := ux_sync2_1 ux_dff_hard_1 ux_dff_tg_1
BUFFERS := ux_clkbuf_4
FLOP_JOBS := delay pulse hold_rise hold_fall setup_rise setup_fall static
BUFFER_JOBS := delay static
CHARZ_SOURCES := $(wildcard uxsf/charz/*.py uxsf/spice/*.py)

charz_results = \
    $(foreach cell,$(FLOPS),$(foreach corner,$(CORNERS),$(foreach job,$(FLOP_JOBS),\
        build/charz/$(corner)/$(cell)/$(job).json))) \
    $(foreach cell,$(BUFFERS),$(foreach corner,$(CORNERS),$(foreach job,$(BUFFER_JOBS),\
        build/charz/$(corner)/$(cell)/$(job).json)))

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/uxsyncflop.toml $* > /dev/null

# the stem is CORNER/CELL/JOB
.SECONDEXPANSION:
build/charz/%.json: build/extracted/$$(word 2,$$(subst /, ,$$*)).spice $(CHARZ_SOURCES)
	$(PYTHON) -m uxsf.charz $(word 2,$(subst /, ,$*)) $(word 1,$(subst /, ,$*)) $(word 3,$(subst /, ,$*))

charz: $(charz_results)

# a literal % in a pattern rule's prerequisites would take the stem
percent := %
build/lib/uxsyncflop__%.lib: $$(filter build/charz/$$*/$$(percent),$$(charz_results)) uxsf/liberty.py uxsf/templates/uxsyncflop.lib.j2
	$(PYTHON) -m uxsf.liberty $*

lib: $(charz_results) $(foreach corner,$(CORNERS),build/lib/uxsyncflop__$(corner).lib)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -r requirements.txt
	touch $@

# the committed LEF and Liberty, compared by signoff with the rebuilt ones, and the
# Verilog timing taken from the typical Liberty
views: all
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m uxsf.specify

# after make: rebuilding the cells here would give new GDS, new extractions and a second
# characterisation of every cell
test: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	set -o pipefail; signoff run signoff/uxsyncflop.toml 2>&1 | tee build/signoff.log

clean:
	rm -rf build

# rise and fall balance of the built cells, one ngspice run a deck and corner
QUICKLOOK_CORNERS := tt:1.8:25 ss:1.6:100
quicklook: cells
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
