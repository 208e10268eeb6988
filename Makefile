# ------------------------------------------------------------------------------
# Makefile : build, test and sign off the hardened library
# ------------------------------------------------------------------------------

PYTHON ?= python3
VENV   ?= .venv
BIN    := $(VENV)/bin
OUT    ?= build/lib

.PHONY: setup cells views block test signoff clean

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

cells: setup
	$(BIN)/bulqa cells build --out $(OUT)
	signoff extract signoff/cells.toml
	signoff extract signoff/cells.toml sg13g2_dfrbp_1
	$(BIN)/bulqa cells char --out $(OUT)

views: cells
	mkdir -p lef lib verilog
	cp $(OUT)/lef/*.lef lef/
	cp $(OUT)/lib/*.lib lib/
	cp $(OUT)/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

BLOCK        ?= build/block
NUM_CORES    ?= $(shell nproc)
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM_DIR := $(BLOCK)/platform
FLOW_LOGS    := $(BLOCK)/logs/ihp-sg13g2/bulqa_block/base
FLOW_REPORTS := $(BLOCK)/reports/ihp-sg13g2/bulqa_block/base
FLOW_RESULTS := $(BLOCK)/results/ihp-sg13g2/bulqa_block/base

# OpenMP threads in global placement spin while they wait. On a busy
# machine that took 40 s for this block instead of a fraction of one.
FLOW_ENV     := OMP_WAIT_POLICY=passive

block:
	test -d "$(KIT_PLATFORM)"
	rm -rf $(BLOCK)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/lib $(PLATFORM_DIR)/gds

# Kit platform files
	cp $(KIT_PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM_DIR)/lef/
	cp $(KIT_PLATFORM)/sg13g2.lyt $(KIT_PLATFORM)/sg13g2.map $(KIT_PLATFORM)/setRC.tcl \
	   $(KIT_PLATFORM)/fastroute.tcl $(KIT_PLATFORM)/IHP_rcx_patterns.rules $(PLATFORM_DIR)/
	cp block/platform/config.mk block/platform/*.tcl $(PLATFORM_DIR)/

# Library views, the LEF merged behind the site
	sed '/^END LIBRARY/d' $(OUT)/lef/site.lef > $(PLATFORM_DIR)/lef/bulqa.lef
	for lef in $(filter-out %/site.lef,$(wildcard $(OUT)/lef/*.lef)); do \
	  sed -n '/^MACRO/,/^END LIBRARY/p' $$lef | sed '/^END LIBRARY/d' >> $(PLATFORM_DIR)/lef/bulqa.lef; \
	done
	echo "END LIBRARY" >> $(PLATFORM_DIR)/lef/bulqa.lef
	cp $(OUT)/lib/*.lib $(PLATFORM_DIR)/lib/
	cp $(OUT)/gds/*.gds $(PLATFORM_DIR)/gds/

# Flow
	$(FLOW_ENV) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=block/config.mk PLATFORM_DIR=$(PLATFORM_DIR) WORK_HOME=$(BLOCK) \
	  NUM_CORES=$(NUM_CORES) finish

# The router ends with its violations in a report rather than an error.
	test -f $(FLOW_REPORTS)/5_route_drc.rpt -a ! -s $(FLOW_REPORTS)/5_route_drc.rpt
	test -s $(FLOW_LOGS)/6_report.log
	! grep -H '^\[ERROR' $(FLOW_LOGS)/*.log
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(BLOCK)/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: cells
	$(BIN)/python -m pytest -q
	$(MAKE) block
	signoff run signoff/cells.toml

signoff:
	signoff run signoff/cells.toml

clean:
	rm -rf build
