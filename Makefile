PYTHON ?= python3
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
CONFIG = signoff/gated_comparator.toml

# the views are always written from this checkout's source, also in a copy with a planted fault
RASTEL = PYTHONPATH=src $(PYTHON) -m rastel

# a Python with the klayout module, for the layout pictures
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: build test signoff setup pictures

build:
	$(RASTEL) build -j $(JOBS)

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q
	$(MAKE) build

signoff:
	signoff run $(CONFIG)

setup:
	PYTHON=$(PYTHON) bash scripts/setup

pictures: build
	$(KLAYOUT_PYTHON) scripts/layout_png.py doc/pictures build/gds/*.gds
