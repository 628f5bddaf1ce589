PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
NPROC := $(shell nproc)

export PDK_ROOT ?= /opt/pdk

# bash for pipefail, so a failing signoff is not hidden by tee
SHELL := /bin/bash

.PHONY: all cells charz charz-views lib block venv views test clean quicklook FORCE

all: cells
	$(MAKE) -j$(NPROC) lib
	$(MAKE) block

cells: $(VENV)/.installed
	$(PYTHON) -m uxsf.build -j $(NPROC)

# characterisation, one job a table, cell and corner, listed longest first so that
# make -j starts the synchroniser's jobs before the others
CORNERS := ss_100C_1v60 tt_025C_1v80
FLOPS := ux_sync2_1 ux_dff_hard_1 ux_dff_tg_1 ux_dff_c2mos_1
BUFFERS := ux_clkbuf_4 ux_buf_2 ux_inv_1
FLOP_JOBS := delay pulse hold_rise hold_fall setup_rise setup_fall static
BUFFER_JOBS := delay static

charz_results = \
    $(foreach cell,$(FLOPS),$(foreach corner,$(CORNERS),$(foreach job,$(FLOP_JOBS),\
        build/charz/$(corner)/$(cell)/$(job).json))) \
    $(foreach cell,$(BUFFERS),$(foreach corner,$(CORNERS),$(foreach job,$(BUFFER_JOBS),\
        build/charz/$(corner)/$(cell)/$(job).json)))

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/uxsyncflop.toml $* > /dev/null

# The stem is CORNER/CELL/JOB. Every job is looked at on each make, because the key of its
# inputs decides, not the file times: the committed result in charz/ is copied in where
# its key is the present one, and ngspice runs only where it is not. FRESH=1 runs them all.
FRESH ?=

.SECONDEXPANSION:
build/charz/%.json: build/extracted/$$(word 2,$$(subst /, ,$$*)).spice FORCE
	$(PYTHON) -m uxsf.charz $(word 2,$(subst /, ,$*)) $(word 1,$(subst /, ,$*)) $(word 3,$(subst /, ,$*)) $(if $(FRESH),--fresh)

charz: $(charz_results)

# built results into charz/, each refused unless its key is the present one
charz-views: charz
	$(PYTHON) -m uxsf.charz.key commit $(charz_results)

FORCE:

# a literal % in a pattern rule's prerequisites would take the stem
percent := %
build/lib/uxsyncflop__%.lib: $$(filter build/charz/$$*/$$(percent),$$(charz_results)) FORCE
	$(PYTHON) -m uxsf.liberty $*

lib: $(charz_results) $(foreach corner,$(CORNERS),build/lib/uxsyncflop__$(corner).lib)

# routed block, placed and routed by ORFS on sky130hd at the typical corner
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(NPROC)
BLOCK_CONFIG := block/gray_ptr/config.mk
BLOCK_WORK := build/block/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/gray_ptr/base
BLOCK_VIEWS := $(foreach cell,$(FLOPS) $(BUFFERS),build/lef/$(cell).lef build/gds/$(cell).gds) \
    build/lib/uxsyncflop__tt_025C_1v80.lib

# a missing cell is built here; make cells rebuilds them all
build/gds/%.gds build/lef/%.lef: | $(VENV)/.installed
	$(PYTHON) -m uxsf.build $*

block: build/block/6_final.odb build/block/6_final.gds

# The flow starts from an empty folder each time, because its own make does not
# follow changes in config.mk, the SDC or the Tcl hooks.
build/block/6_final.odb build/block/6_final.gds &: $(BLOCK_VIEWS) $(wildcard block/gray_ptr/*) \
        uxsf/block.py signoff/uxsyncflop.toml | $(VENV)/.installed
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/$(BLOCK_CONFIG) \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(NUM_CORES)
	$(PYTHON) -m uxsf.block signoff/uxsyncflop.toml $(BLOCK_RESULTS)/6_final.odb
	$(PYTHON) -m uxsf.kitdrc $(BLOCK_RESULTS)/6_final.gds --run build/block/kitdrc
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -r requirements.txt
	touch $@

# the committed LEF, characterisation results and Liberty, compared by signoff with the
# rebuilt ones, and the Verilog timing taken from the typical Liberty
views: all
	cp build/lef/*.lef lef/
	$(PYTHON) -m uxsf.charz.key commit $(charz_results)
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m uxsf.specify

# after make: rebuilding the cells here would give new GDS, new extractions and a second
# characterisation of every cell
# pytest runs beside signoff, which spends most of its time on the two corners of the
# synchroniser's bench with the other cores idle
test: $(VENV)/.installed
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	set -o pipefail; signoff run signoff/uxsyncflop.toml 2>&1 | tee build/signoff.log; \
	signoff=$$?; wait $$tests; pytest=$$?; \
	echo "pytest:"; cat build/pytest.log; \
	test $$pytest -eq 0 && test $$signoff -eq 0

clean:
	rm -rf build

# rise and fall balance and tau of the built cells, through signoff's own runs of the
# metastability benches at both corners
META_BENCHES := meta_ux_dff_tg_1 meta_ux_dff_c2mos_1 meta_ux_dff_hard_1 meta_ux_sync2_1 meta_hd_dfxtp_1 \
    meta_ux_clkbuf_4
quicklook: cells
	for bench in $(META_BENCHES); do \
	    signoff sim signoff/uxsyncflop.toml $$bench || exit 1; \
	done

# The kit's dfxtp_1, inv_1 and buf_2 through our characterisation, set against the kit's
# own Liberty. They are left out of all and test for CI time.
REFERENCE_FLOPS := sky130_fd_sc_hd__dfxtp_1
REFERENCE_BUFFERS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2
REFERENCE_FLOP_JOBS := delay static setup_rise setup_fall hold_rise hold_fall
REFERENCE_BUFFER_JOBS := delay static
reference_results := \
    $(foreach cell,$(REFERENCE_FLOPS),$(foreach corner,$(CORNERS),\
        $(foreach job,$(REFERENCE_FLOP_JOBS),build/charz/$(corner)/$(cell)/$(job).json))) \
    $(foreach cell,$(REFERENCE_BUFFERS),$(foreach corner,$(CORNERS),\
        $(foreach job,$(REFERENCE_BUFFER_JOBS),build/charz/$(corner)/$(cell)/$(job).json)))
REFERENCE_DOCS := $(patsubst sky130_fd_sc_hd__%,doc/reference_%.rst,\
    $(REFERENCE_FLOPS) $(REFERENCE_BUFFERS))

.PHONY: reference reference-docs
reference: $(VENV)/.installed
	$(MAKE) -j$(NPROC) reference-docs

reference-docs: $(REFERENCE_DOCS)

# signoff takes the kit's own layout, so there is no GDS of ours behind these
reference_netlists := $(foreach cell,$(REFERENCE_FLOPS) $(REFERENCE_BUFFERS),\
    build/extracted/$(cell).spice)
$(reference_netlists): build/extracted/%.spice:
	signoff extract signoff/uxsyncflop.toml $* -j 1 > /dev/null

$(REFERENCE_DOCS) &: $(reference_results) uxsf/views/reference.py
	$(PYTHON) -m uxsf.views.reference

# VPWR and VGND resistance to every drain and source, on rc extractions of our cells
# and the kit's, kept apart from the C-only netlists of build/extracted
.PHONY: rails
rails: $(VENV)/.installed
	$(PYTHON) -m uxsf.rails --extract
