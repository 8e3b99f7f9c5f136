# vindsm build and verification

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIG := signoff/vindsm.toml
COSIM := build/cosim/dwa_cosim.so
VIN ?= 0.18

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all cosim tables venv pytest sim signoff test pending clean

all: cosim

# DWA logic compiled for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/dwa_cosim.v rtl/dwa.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/dwa_cosim.v ../../rtl/dwa.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	test -f $(COSIM)

# sizing tables from gm/ID and on-resistance sweeps
tables: venv
	$(VPY) sizing/gmid.py build/sizing

# Python environment for post scripts and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv
	$(VPY) -m pytest -v tests

# whole modulator at tt at one DC input
sim: cosim venv
	signoff sim $(CONFIG) mod_dc --corner tt --at vin=$(VIN)

signoff: cosim venv
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"; grep -v '^\s*$$' signoff/pending

# what CI runs
test: pytest signoff

clean:
	rm -rf build
