# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of Opahold
# ----------------------------------------------------------------------------

PYTHON    := python3.11
VENV      := .venv
CONFIG    := signoff/bootstrap_switch.toml
PDK_ROOT  ?= $(error PDK_ROOT is not set)
KLAYOUT    = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

# The post scripts of the benches run as python3, so the venv comes first.
SIGNOFF   := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: all venv test schematic netlist layout signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: venv netlist layout
	$(SIGNOFF) sim $(CONFIG) sfdr --corner tt --samples 0

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "$(PYTHON) is not on PATH; the venv is built with Python 3.11" >&2; exit 1; }
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/pip install --quiet -e .
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# The committed schematic is typed out of the device table. This copy in
# build/ is what signoff holds it equal to.
schematic: venv
	$(VENV)/bin/python blocks/bootstrap_switch/xschem/make_schematic.py build/xschem/bootstrap_switch.sch

netlist: schematic
	mkdir -p build/netlist
	blocks/bootstrap_switch/xschem/netlist.sh

layout:
	mkdir -p build/gds
	$(KLAYOUT) -zz -r blocks/bootstrap_switch/layout/bootstrap_switch.py

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build $(VENV) *.egg-info .pytest_cache
