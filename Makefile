# Gustel build and test targets

PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all setup trim test unit signoff blocks plots clean

all: trim

# Python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# main job: the trim at one corner, outside signoff
trim: setup
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/trim.py

test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# each block's own self-check deck at one corner
blocks:
	@for block in $(BLOCKS); do $(PYTHON) -m gustel.blocks $$block --corner $(CORNER) || exit 1; done

clean:
	rm -rf build

# figures for the datasheet
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py typical
