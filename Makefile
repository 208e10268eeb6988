# ------------------------------------------------------------------------------
# Makefile : build, test and sign off the hardened library
# ------------------------------------------------------------------------------

PYTHON ?= python3
VENV   ?= .venv
BIN    := $(VENV)/bin
OUT    ?= build/lib

.PHONY: setup cells views test signoff clean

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
	$(BIN)/bulqa cells char --out $(OUT)

views: cells
	mkdir -p lef lib verilog
	cp $(OUT)/lef/*.lef lef/
	cp $(OUT)/lib/*.lib lib/
	cp $(OUT)/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: cells
	$(BIN)/python -m pytest -q
	signoff run signoff/cells.toml

signoff:
	signoff run signoff/cells.toml

clean:
	rm -rf build
