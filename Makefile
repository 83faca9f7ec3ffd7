PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all setup check test signoff demo corners halfstep clean

all: benches/parts/saw_bvd.spice

benches/parts/saw_bvd.spice: flosonic/saw_spice.py flosonic/resonator.py
	$(PYTHON) -m flosonic.saw_spice

# python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore \
	  "numpy>=2.0" "scipy>=1.11" "pytest>=8"

check: setup all test signoff

test:
	$(PYTHON) -m pytest -q tests

# the pending list is printed with every run, met or not
signoff: all
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/flosonic.toml -j $(JOBS)

# the macro from a supply ramp at the typical corner, about 8 minutes on one core
demo: setup all
	signoff sim signoff/flosonic.toml demo --corner tt

# one bench at the four corners while designing, e.g. make corners BENCH=loop
corners: all
	signoff sim signoff/flosonic.toml $(BENCH) --corner tt,ss_hot,ss_cold,ff_cold --samples 0

clean:
	rm -rf build

# steady, ramp and ripple again at half their time step, at tt, to record in the design notes
HALF = build/halfstep
halfstep: all
	mkdir -p $(HALF)
	for bench in steady ramp ripple; do \
	  sed -e 's#\.\./cells/#../../cells/#' -e 's#parts/#../../benches/parts/#' \
	      -e 's#^tran 7p \(.*\) 7p$$#tran 3.5p \1 3.5p#' -e 's#^tran 40p \(.*\) 40p$$#tran 20p \1 20p#' \
	      benches/$$bench.sp > $(HALF)/$$bench.sp; \
	done
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $(HALF)/halfstep.toml
	sed -n '/^options/p' signoff/flosonic.toml >> $(HALF)/halfstep.toml
	for bench in steady ramp ripple; do \
	  printf '[[bench]]\nname = "%s"\ndeck = "$(HALF)/%s.sp"\npost = "python3 -m flosonic.post %s"\n' \
	    $$bench $$bench $$bench >> $(HALF)/halfstep.toml; \
	done
	signoff sim $(HALF)/halfstep.toml steady ramp ripple --corner tt
