PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all setup check test signoff demo corners clean

all: benches/parts/saw_bvd.spice

benches/parts/saw_bvd.spice: flosonic/saw_spice.py flosonic/resonator.py
	$(PYTHON) -m flosonic.saw_spice

# python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check \
	  "numpy>=2.0" "scipy>=1.11" "pytest>=8"

check: setup all test signoff

test:
	$(PYTHON) -m pytest -q tests

# the pending list is printed with every run, met or not
signoff: all
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/flosonic.toml -j $(JOBS)

# the macro from a supply ramp at the typical corner, about 5 minutes on one core
demo: setup all
	signoff sim signoff/flosonic.toml demo --corner tt

# one bench at the four corners while designing, e.g. make corners BENCH=loop
corners: all
	signoff sim signoff/flosonic.toml $(BENCH) --corner tt,ss_hot,ss_cold,ff_cold --samples 0

clean:
	rm -rf build
