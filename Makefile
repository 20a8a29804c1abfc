# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off of Opahold
# ----------------------------------------------------------------------------

PYTHON    := python3.11
VENV      := .venv
CONFIG    := signoff/bootstrap_switch.toml
PDK_ROOT  ?= $(error PDK_ROOT is not set)
KLAYOUT    = TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

# The kit's PCell library writes a preprocessed module under a fixed name in
# the temporary folder and deletes it once loaded, so layouts drawn at once in
# copies of the project race for that file. Each copy keeps its own folder.
KLAYOUT_TMP := $(CURDIR)/build/klayout_tmp

# The bench commands run python3, so the venv comes first.
SIGNOFF   := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: all venv test views netlist layout klayout-lvs lut size validate sim study signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

# The engine sizes the switch from the embedded specification, and its
# sizes go into views of their own under build/main, beside the block's.
MAIN_DIR := build/main

all: venv lut size
	$(VENV)/bin/opahold emit --sizes build/size/sizes.toml --out $(MAIN_DIR)/views
	PDK_ROOT=$(PDK_ROOT) PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/opahold sim \
	    $(MAIN_DIR)/views/cace/bootstrap_switch.yaml --corner tt --out $(MAIN_DIR)/sim

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# CACE imports matplotlib's Tk backend, and Debian's python3.11 lacks
# tkinter. CACE therefore runs in a second environment on the system's
# python3, with the package installed there too for its user scripts.
CACE_PYTHON := /usr/bin/python3
CACE_VENV   := .venv-cace

venv: $(VENV)/.installed $(CACE_VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "$(PYTHON) is not on PATH; the venv is built with Python 3.11" >&2; exit 1; }
	$(PYTHON) -m venv --clear $(VENV)
	$(VENV)/bin/pip install --quiet -e .
	touch $@

$(CACE_VENV)/.installed: pyproject.toml
	@$(CACE_PYTHON) -c "import tkinter" 2>/dev/null || { echo "$(CACE_PYTHON) has no tkinter, which CACE needs; install python3-tk" >&2; exit 1; }
	$(CACE_PYTHON) -m venv --clear $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet -e ".[cace]"
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# The committed views are emitted from the device table. This fresh copy in
# build/views is what signoff holds them equal to.
views: venv
	$(VENV)/bin/opahold emit --out build/views

# The signoff form of each testbench is netlisted beside a primitive copy of
# the cell's symbol, so that signoff's own cell netlist is the only one.
BENCHES := sfdr ron settle gate_loss

netlist: views
	mkdir -p build/netlist
	blocks/bootstrap_switch/xschem/netlist.sh
	for bench in $(BENCHES); do \
	    PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/opahold netlist blocks/bootstrap_switch/xschem/tb_$$bench.sch \
	        build/netlist/tb/tb_$$bench.spice || exit 1; \
	done

layout:
	mkdir -p build/gds $(KLAYOUT_TMP)
	$(KLAYOUT) -zz -r blocks/bootstrap_switch/layout/bootstrap_switch.py

# ----------------------------------------------------------------------------
# KLayout LVS of the isolboxes
# ----------------------------------------------------------------------------

LVS_DIR     := build/klayout_lvs
LVS_LAYOUT  := build/gds/bootstrap_switch.gds
LVS_NETLIST := build/netlist/bootstrap_switch_isolbox.spice
KLAYOUT_LVS := $(VENV)/bin/python -m opahold.klayout_lvs

klayout-lvs: venv
	@for file in $(LVS_LAYOUT) $(LVS_NETLIST); do \
	    [ -f $$file ] || { echo "klayout-lvs: no $$file; make netlist layout first" >&2; exit 1; }; \
	done
	rm -rf $(LVS_DIR)
	mkdir -p $(LVS_DIR)
	$(KLAYOUT_LVS) schematic $(LVS_NETLIST) $(LVS_DIR)/compare.spice
	$(KLAYOUT_LVS) deck --layout $(LVS_LAYOUT) --schematic $(LVS_DIR)/compare.spice --folder $(LVS_DIR)
	timeout 300 klayout -zz -r rules/lvs_isolbox.py -rd lvsdb=$(LVS_DIR)/bootstrap_switch.lvsdb \
	    -rd output=$(LVS_DIR)/lvs_isolbox.txt >$(LVS_DIR)/reader.out 2>&1 \
	    || { echo "klayout-lvs: rules/lvs_isolbox.py stopped with exit $$?; see $(LVS_DIR)/reader.out" >&2; exit 1; }
	$(KLAYOUT_LVS) judge --netlist $(LVS_NETLIST) --log $(LVS_DIR)/bootstrap_switch.log \
	    --reader $(LVS_DIR)/lvs_isolbox.txt --layout $(LVS_LAYOUT) --output $(LVS_DIR)/isolboxes.toml

# ----------------------------------------------------------------------------
# Lookup tables of the hv devices
# ----------------------------------------------------------------------------

# The command prints its own wall time as lut_build_s.
LUT_DIR     := build/lut
LUT_WORKERS := 2

lut: venv
	PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/opahold lut --out $(LUT_DIR) --workers $(LUT_WORKERS)

# The command prints its own time as size_s.
size: venv
	PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/opahold size --tables $(LUT_DIR)

# The command prints its own time as validate_s. It needs the netlist, the
# isolboxes and the tables, so make netlist layout klayout-lvs lut comes first.
validate: venv
	PDK_ROOT=$(PDK_ROOT) $(VENV)/bin/opahold validate --tables $(LUT_DIR) --write doc/validation.md

# ----------------------------------------------------------------------------
# Testbenches through CACE or plain ngspice
# ----------------------------------------------------------------------------

# CACE and the user scripts run in the venv's Python. The command prints its
# own time as sim_s.
CORNER ?= tt

sim: venv
	PDK_ROOT=$(PDK_ROOT) PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/opahold sim --corner $(CORNER)

# ----------------------------------------------------------------------------
# Schematic study of a candidate
# ----------------------------------------------------------------------------

# Each study builds and runs in a folder of its own under build/study, so
# that studies can run at once. JOBS sets the simulations at once in one.
CANDIDATE ?= $(error CANDIDATE is not set; give the candidate's device table)
BENCH     ?= $(error BENCH is not set; give one or more benches of $(CONFIG))

study: venv
	PDK_ROOT=$(PDK_ROOT) PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(VENV)/bin/opahold study $(CANDIDATE) $(BENCH) \
	    --corner $(CORNER) $(if $(JOBS),-j $(JOBS))

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: venv
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build $(VENV) $(CACE_VENV) *.egg-info .pytest_cache
