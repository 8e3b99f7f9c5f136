# vindsm build and verification

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIG := signoff/vindsm.toml
BLOCK_CONFIG := signoff/ota1.toml
ARRAY_CONFIG := signoff/int1_array.toml
LAYOUT := build/layout/ota1.gds
ARRAY_LAYOUT := build/layout/int1_array.gds
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MERGED := build/merged/ota1.spice build/merged/int1_array.spice
COSIM := build/cosim/dwa_cosim.so
VIN ?= 0.18
SINE_RECORD ?= 4096
SINE_CYCLES ?= 11

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all cosim layout merged picture tables venv plot-venv pytest sim sine sine-match plots crossings signoff test pending clean

all: cosim

# DWA logic compiled for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/dwa_cosim.v rtl/dwa.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/dwa_cosim.v ../../rtl/dwa.sv > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	test -f $(COSIM)

# OTA1 and integrator 1's capacitor array from the kit's PCells
layout: $(LAYOUT) $(ARRAY_LAYOUT)

$(LAYOUT): layout/ota1.py design/ota1.sp
	$(LAYOUT_PYTHON) layout/ota1.py $@

$(ARRAY_LAYOUT): layout/int1_array.py layout/ota1.py design/int1_array.sp
	$(LAYOUT_PYTHON) layout/int1_array.py $@

# Each drawn block as Magic extracts it, then with its parallel fingers merged for simulation. The
# empty merged entry has the sign-off write Magic's netlist and not the merged one it points to.
merged: $(MERGED)

CONFIG_ota1 := $(BLOCK_CONFIG)
CONFIG_int1_array := $(ARRAY_CONFIG)
build/merged/ota1.spice: $(BLOCK_CONFIG)
build/merged/int1_array.spice: $(ARRAY_CONFIG)

build/merged/%.spice: layout/merge_extracted.py build/layout/%.gds design/%.sp
	signoff extract -D merged= --out build/magic/log/$* --to build/magic $(CONFIG_$*) $*
	$(PYTHON) layout/merge_extracted.py build/magic/$*.spice $@

# picture of the layout for the documents
picture: layout
	$(LAYOUT_PYTHON) layout/picture.py $(LAYOUT) doc/ota1_layout.png
	$(LAYOUT_PYTHON) layout/picture.py $(ARRAY_LAYOUT) doc/int1_array_layout.png 900 560

# sizing tables from gm/ID and on-resistance sweeps
tables: venv
	$(VPY) sizing/gmid.py build/sizing

# Python environment for post scripts and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# plotting packages, kept out of requirements.txt so that CI does not install them
plot-venv: $(VENV)/.plots

$(VENV)/.plots: $(VENV)/.done requirements-plots.txt
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	touch $@

pytest: venv
	$(VPY) -m pytest -v tests

# whole modulator at tt at one DC input
sim: cosim venv merged
	signoff sim $(CONFIG) mod_dc --corner tt --at vin=$(VIN)

# whole modulator at tt on a -6 dBFS sine, outside CI: 4112 clocks take 14 to 18 hours of one core.
# The 20 kHz band holds SINE_RECORD / 256 bins, so the record needs 2048 clocks at the least.
sine: cosim venv merged
	benches/sine_run.sh $(SINE_RECORD) $(SINE_CYCLES) doc/transistor_sine.txt build/sine

# the whole modulator and the model at tt on the same -6 dBFS sine, decimated and compared, outside
# CI: 664 clocks take about 1.5 hours of one core
sine-match: cosim venv merged
	benches/sine_match.sh doc/sine_match.txt build/sine_match

# datasheet plots from the last sign-off run
plots: plot-venv
	$(VPY) doc/plots.py build/signoff/vindsm/spec doc

# shortest bench of each block at the crossings, outside CI (doc/notes/crossings.md)
crossings: cosim venv merged
	$(PYTHON) benches/crossings.py

# the drawn blocks first, then the modulator; all run, and any failing fails the target
signoff: cosim venv layout merged
	status=0; \
	signoff run $(BLOCK_CONFIG) || status=1; \
	signoff run $(ARRAY_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"; grep -v '^\s*$$' signoff/pending

# what CI runs
test: pytest signoff

clean:
	rm -rf build
