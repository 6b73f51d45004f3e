# Gustel build and test targets

PYTHON ?= python3
CORNER ?= typical
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all setup trim trim2 test unit signoff blocks plots clean

all: model trim trim2

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# Runs outside signoff simulate the extracted Q array too (gustel/spice.py reads GUSTEL_QARRAY)
export GUSTEL_QARRAY := build/pex/gustel_qarray.spice

# main job: the trims of both tops at one corner, outside signoff
trim: setup pex
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/trim.py

trim2: setup pex
	SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=build/run2 $(PYTHON) benches/trim2.py

test: model unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own share of the cores. The Q array's 45
# runs took about 11 CPU-minutes in the CI run of commit 2b10ed0 and get one core. The two
# macros share the rest half and half, so on a 2-core machine each still has a core of its own.
# Each log is printed whole once all have ended.
CORES := $(shell nproc)
QARRAY_CORES := 1
MACRO_CORES := $(shell echo $$(( $(CORES) / 2 > 1 ? $(CORES) / 2 : 1 )))

CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: layout pex model
	@test "$(CONFIGS)" = "signoff/gustel.toml signoff/gustel2.toml signoff/gustel_qarray.toml" || \
	  { echo "signoff: the configurations are $(CONFIGS); give each its cores in the Makefile"; exit 1; }
	@mkdir -p build/logs
	@signoff run -j $(QARRAY_CORES) signoff/gustel_qarray.toml > build/logs/gustel_qarray.log 2>&1 & qarray=$$!; \
	signoff run -j $(MACRO_CORES) signoff/gustel2.toml > build/logs/gustel2.log 2>&1 & twopole=$$!; \
	signoff run -j $(MACRO_CORES) signoff/gustel.toml > build/logs/gustel.log 2>&1; status=$$?; \
	wait $$twopole || status=1; \
	wait $$qarray || status=1; \
	for config in gustel gustel2 gustel_qarray; do \
	  echo "== signoff run signoff/$$config.toml"; cat build/logs/$$config.log; \
	done; exit $$status

# the Verilog-A model, compiled from source
.PHONY: model model-check
model: build/gustel.osdi

build/gustel.osdi: model/gustel.va
	@mkdir -p build
	openvaf $< -o $@

# the model's P1dB, one 200 MHz desensitisation level and one 40 MHz two-tone pair on the
# transistors at typical, outside CI
model-check: setup pex model
	$(PYTHON) benches/model_check.py

# each block's own self-check deck at one corner
blocks:
	@for block in $(BLOCKS); do $(PYTHON) -m gustel.blocks $$block --corner $(CORNER) || exit 1; done

clean:
	rm -rf build

# figures for the datasheet
plots: setup pex
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py typical

# the two-pole's tanks uncoupled at the trimmed codes: centre and net conductance of each
.PHONY: tank-match
tank-match: setup pex
	$(PYTHON) benches/tank_match.py --corner $(CORNER)

# each block's deck and the trim at the crossing corners, outside CI
.PHONY: crossings drift
crossings: setup pex
	$(PYTHON) benches/crossings.py

# trim at 1.20 V and 27 C, then hold the codes over temperature and supply, outside CI
drift: setup pex
	$(PYTHON) benches/drift.py --top gustel; one=$$?; $(PYTHON) benches/drift.py --top gustel2 && exit $$one

# the drawn Q array and its picture in doc/
.PHONY: layout layout-png
QARRAY_GDS := build/gds/gustel_qarray.gds
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout: $(QARRAY_GDS)

# Both recipes delete their old file first, so a failed drawing or extraction leaves nothing
# stale for the next step or a bench to take.
$(QARRAY_GDS): layout/qarray.py
	rm -f $@
	$(KLAYOUT_RUN) layout/qarray.py

layout-png: layout
	$(KLAYOUT_RUN) layout/render.py

# the extracted Q array that every bench simulates: Magic's netlist from signoff extract, with
# shorted dummies dropped and fingers merged (gustel/netlist.py)
# signoff extract matches the layout to the schematic under the Q array's configuration, so
# those files count as inputs too. The configuration names this file as its own netlist, and
# signoff extract refuses to run while it is missing, so the extraction clears that name.
.PHONY: pex
QARRAY_PEX := build/pex/gustel_qarray.spice
pex: $(QARRAY_PEX)

$(QARRAY_PEX): $(QARRAY_GDS) circuits/gustel_qarray.spice signoff/gustel_qarray.toml \
               signoff/gustel_qarray.limits.toml gustel/netlist.py gustel/__init__.py
	rm -f $@
	signoff extract -D qarray_netlist= signoff/gustel_qarray.toml gustel_qarray
	$(PYTHON) -m gustel.netlist build/extracted/gustel_qarray.spice $@
