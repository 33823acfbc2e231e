# ----------------------------------------------------------------------------
# Makefile  Build, views and tests of the hazel-ring library
# ----------------------------------------------------------------------------

CELLS     ?= ha_inv_1 ha_fa_bxfa_1
PYTHON    ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
BUILD     := build
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ENGINE    := $(wildcard hazel_ring/engine/*.py) tech/sky130.py

# The package runs from this folder, so only its dependencies are installed.
export REQUIREMENTS = import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
    print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))

.PHONY: all setup check-pdk layouts gds lef views test pytest signoff pending clean
.DELETE_ON_ERROR:

all: setup layouts gds

# ---- set-up -------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@start=$$(date +%s); \
	$(PYTHON) -m venv $(VENV) && \
	$(PY) -m pip install --quiet $$($(PY) -c "$$REQUIREMENTS") && \
	echo "stage set-up: $$(( $$(date +%s) - start )) s"
	touch $@

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up at $(MAGICRC)"; exit 1; }

# ---- layout engine --------------------------------------------------------

layouts: $(CELLS:%=$(BUILD)/layout/%.mag)

$(BUILD)/layout/%.mag: cdl/%.cdl $(ENGINE) | setup
	$(PY) -m hazel_ring.engine $* --out $(BUILD)/layout

# ---- stream ---------------------------------------------------------------

gds lef: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: $(BUILD)/layout/%.mag magic/stream.tcl | check-pdk
	@command -v magic >/dev/null || { echo "stream: magic is not on PATH"; exit 1; }
	@mkdir -p $(BUILD)/gds $(BUILD)/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) magic/stream.tcl $* $(BUILD) \
	    > $(BUILD)/gds/$*.stream.log 2>&1 || { cat $(BUILD)/gds/$*.stream.log; exit 1; }
	test -s $@ && test -s $(BUILD)/lef/$*.lef

# ---- committed views ------------------------------------------------------

views: layouts gds
	mkdir -p layout lef
	cp $(CELLS:%=$(BUILD)/layout/%.mag) layout/
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

# ---- tests ----------------------------------------------------------------

test: setup
	@start=$$(date +%s); $(MAKE) layouts gds && \
	    echo "stage layouts and stream: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(PY) -m pytest -q && \
	    echo "stage pytest: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run signoff/cells.toml && \
	    echo "stage signoff: $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory pending

pytest: setup
	$(PY) -m pytest -q

signoff: layouts gds
	signoff run signoff/cells.toml

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending | grep -v '^$$'


clean:
	rm -rf $(BUILD)
