PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
JOBS ?= $(shell nproc)

.PHONY: all setup check test signoff demo corners halfstep pushing clean crossings ripple-frequencies model-record plots startup saturation temperature-record

all: benches/parts/saw_bvd.spice

benches/parts/saw_bvd.spice: flosonic/saw_spice.py flosonic/resonator.py
	$(PYTHON) -m flosonic.saw_spice

# python packages that the measurements, tests and layout scripts import
PIP = -m pip install --no-cache-dir --quiet --disable-pip-version-check --root-user-action=ignore
setup:
	$(PYTHON) $(PIP) "numpy>=2.0" "scipy>=1.11" "pytest>=8" "matplotlib>=3.8"
	$(PYTHON_EXE) -c "import pya" 2>/dev/null || $(PYTHON_EXE) $(PIP) "klayout>=0.29"

check: setup all layout test signoff

test:
	$(PYTHON) -m pytest -q tests

# the pending list is printed with every run, met or not
signoff: all layout extracted
	@echo "signoff/pending:"
	@cat signoff/pending
	status=0; for config in $(BLOCKS) flosonic_open flosonic_top flosonic; do \
	  signoff run signoff/$$config.toml -j $(JOBS) || status=1; \
	done; exit $$status

# the macro from a supply ramp at the typical corner, about 8 minutes on one core
DEMO = build/demo
demo: setup all layout extracted
	signoff sim signoff/flosonic.toml demo --corner tt --out $(DEMO)

# one bench at the four corners while designing, e.g. make corners BENCH=loop
corners: all layout extracted
	signoff sim signoff/flosonic.toml $(BENCH) --corner tt,ss_hot,ss_cold,ff_cold --samples 0

clean:
	rm -rf build

# steady, ramp and ripple again at half their time step, at tt, to record in the design notes
HALF = build/halfstep
HALF_BENCHES = steady ramp ripple

# a copy halves every transient step, the settling run's too, and stops the make where a step is left whole
$(HALF)/halfstep.toml: signoff/flosonic.toml $(HALF_BENCHES:%=benches/%.sp)
	mkdir -p $(HALF)
	for bench in $(HALF_BENCHES); do \
	  sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#parts/#$(CURDIR)/benches/parts/#' \
	      -e 's#^tran 7p \(.*\) 7p$$#tran 3.5p \1 3.5p#' -e 's#^tran 40p \(.*\) 40p$$#tran 20p \1 20p#' \
	      benches/$$bench.sp > $(HALF)/$$bench.sp; \
	  test $$(grep -c '^tran ' benches/$$bench.sp) -eq $$(grep -Ec '^tran (3\.5p|20p) ' $(HALF)/$$bench.sp) || \
	    { echo "$(HALF)/$$bench.sp: a transient step was not halved" >&2; exit 1; }; \
	done
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $@.new
	sed -n '/^options/p' signoff/flosonic.toml >> $@.new
	for bench in $(HALF_BENCHES); do \
	  printf '[[bench]]\nname = "%s"\ndeck = "$(HALF)/%s.sp"\npost = "python3 -m flosonic.post %s"\n' \
	    $$bench $$bench $$bench >> $@.new; \
	done
	mv $@.new $@

# e.g. make halfstep HALF_CORNERS=ss_hot HALF_RUN=ripple
HALF_CORNERS ?= tt
HALF_RUN ?= $(HALF_BENCHES)
halfstep: all layout extracted $(HALF)/halfstep.toml
	signoff sim $(HALF)/halfstep.toml $(HALF_RUN) --corner $(HALF_CORNERS) --samples 0 -j 3 --out $(HALF)/run/$(subst $(comma),_,$(HALF_CORNERS))

# large-signal pushing from settled steady runs at both supply ends, at the bench's step, at half of it,
# and at the bench's step without the reference's 1 Mohm
# a failed row (exit 1) still leaves its frequencies, and the table stops on any that is missing
PUSH = build/pushing
PUSH_CORNERS = tt ss_hot ss_cold ff_cold
PUSH_JOBS ?= 2
# e.g. make pushing PUSH_RUNS="step no_rref"; the table compares each run with step
PUSH_RUNS ?= step half no_rref
# e.g. make pushing PUSH_FLAGS=--schematic
PUSH_FLAGS ?=
PUSH_CONFIG_step = signoff/flosonic.toml
PUSH_CONFIG_half = $(HALF)/halfstep.toml
PUSH_CONFIG_no_rref = $(PUSH)/no_rref.toml
PUSH_DECK_step = benches/steady.sp
PUSH_DECK_half = $(HALF)/steady.sp
PUSH_DECK_no_rref = $(PUSH)/steady_no_rref.sp
comma = ,
space = $() $()

# the steady bench without Rref, so that only the ideal 20 uA feeds the reference
$(PUSH)/no_rref.toml: signoff/flosonic.toml benches/steady.sp
	mkdir -p $(PUSH)
	sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#parts/#$(CURDIR)/benches/parts/#' \
	    -e '/^Rref vdd iref 1meg$$/d' benches/steady.sp > $(PUSH_DECK_no_rref)
	test $$(grep -c '^Rref ' benches/steady.sp) -eq 1 && test $$(grep -c '^Rref ' $(PUSH_DECK_no_rref)) -eq 0 || \
	  { echo "benches/steady.sp: no line 'Rref vdd iref 1meg' to remove" >&2; exit 1; }
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $@.new
	sed -n '/^options/p' signoff/flosonic.toml >> $@.new
	printf '[[bench]]\nname = "steady"\ndeck = "$(PUSH_DECK_no_rref)"\npost = "python3 -m flosonic.post steady"\n' >> $@.new
	mv $@.new $@

pushing: all layout extracted $(HALF)/halfstep.toml $(PUSH)/no_rref.toml
	awk '/^tran /{step = $$2} END{sub(/p$$/, "", step); if (step == "" || step + 0 > 10) {print "benches/steady.sp: measuring step of " step "p, over 10 ps" > "/dev/stderr"; exit 1}}' benches/steady.sp
	for run in $(PUSH_RUNS); do \
	  case $$run in step) config=$(PUSH_CONFIG_step);; half) config=$(PUSH_CONFIG_half);; no_rref) config=$(PUSH_CONFIG_no_rref);; \
	    *) echo "PUSH_RUNS: no run '$$run'" >&2; exit 1;; esac; \
	  signoff sim $$config steady --corner $(subst $(space),$(comma),$(PUSH_CORNERS)) --at vdd=1.08,1.32 \
	    --samples 0 -j $(PUSH_JOBS) $(PUSH_FLAGS) --out $(PUSH)/$$run || test $$? -eq 1 || exit 1; \
	done
	@test $$(for file in $(PUSH)/*/spec/steady/*/cells.spice; do tail -n +2 $$file | md5sum; done | sort -u | wc -l) -eq 1 || \
	  { echo "$(PUSH): the cells changed between runs" >&2; exit 1; }
	$(PYTHON) -m flosonic.pushing --folder $(PUSH) --corners $(PUSH_CORNERS) \
	  $(foreach run,$(PUSH_RUNS),--run $(run)=$(PUSH_DECK_$(run))) > $(PUSH)/table.txt.new
	mv $(PUSH)/table.txt.new $(PUSH)/table.txt
	cat $(PUSH)/table.txt

# the shortest bench of each block once at each crossing of the supply, temperature, process and passive ranges, on two cores
CROSSINGS = ff_hot_low_supply ff_hot_mid_supply ff_hot_high_supply ss_cold_high_supply ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSS = build/crossings/run
crossings: all layout extracted
	rm -rf $(CROSS)
	for corner in $(CROSSINGS); do \
	  mkdir -p $(CROSS)/$$corner; \
	  signoff sim benches/crossings.toml loop cmfb latch regulator --corner $$corner --samples 0 -j 2 \
	    --out $(CROSS)/$$corner/blocks > $(CROSS)/$$corner/blocks.out 2>&1 || true; \
	done
	@# one crossing to a call, so that each call's row verdicts belong to that crossing alone
	printf '%s\n' $(CROSSINGS) | xargs -P 2 -I @ sh -c \
	  'signoff sim benches/crossings.toml steady --corner @ --samples 0 -j 1 --out $(CROSS)/@/steady > $(CROSS)/@/steady.out 2>&1' || true
	@# signoff sim also holds the typical-only rows at a crossing and then exits 1, so the table picks the verdicts that apply
	$(PYTHON) benches/crossings.py --config benches/crossings.toml --runs $(CROSS) --output $(CROSS)/table.md $(CROSSINGS)

# every cell's layout from the kit's PCells, written to build/gds; the top two place the blocks' GDS
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS = flosonic_regulator flosonic_core flosonic_bias flosonic_cmfb flosonic_buffer
.PHONY: layout
layout: $(BLOCKS:%=build/gds/%.gds) build/gds/flosonic_open.gds build/gds/flosonic.gds

build/gds/flosonic_open.gds: $(BLOCKS:%=build/gds/%.gds)
build/gds/flosonic.gds: build/gds/flosonic_open.gds

# the kit's PCell library writes its preprocessed modules into the temporary folder under fixed names,
# so each script gets a folder of its own, or two builds at once (the planted faults) remove each other's
build/gds/%.gds: layout/%.py layout/parts.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/$*.py; \
	  status=$$?; rm -rf $$scratch; exit $$status

# Magic's extraction with each transistor's fingers merged, which the benches simulate
.PHONY: extracted
extracted: build/extracted/flosonic_open.fingers.spice

build/extracted/%.fingers.spice: build/gds/%.gds flosonic/fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m flosonic.fingers build/extracted/$*.spice $@

# the ripple bench at 3 and 30 MHz of supply ripple at ss_hot, to record in the design notes
RIPPLE_FREQ = build/ripple_frequencies
ripple-frequencies: all layout extracted
	mkdir -p $(RIPPLE_FREQ)
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $(RIPPLE_FREQ)/ripple.toml
	sed -n '/^options/p' signoff/flosonic.toml >> $(RIPPLE_FREQ)/ripple.toml
	for mhz in 3 30; do \
	  sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#parts/#$(CURDIR)/benches/parts/#' \
	      -e "s#sin({vdd} 20m 10meg)#sin({vdd} 20m $${mhz}meg)#" benches/ripple.sp > $(RIPPLE_FREQ)/ripple_$$mhz.sp; \
	  grep -q "20m $${mhz}meg" $(RIPPLE_FREQ)/ripple_$$mhz.sp || { echo "benches/ripple.sp: no 10 MHz source to replace" >&2; exit 1; }; \
	  printf '[[bench]]\nname = "ripple_%s"\ndeck = "$(RIPPLE_FREQ)/ripple_%s.sp"\npost = "python3 -m flosonic.post ripple --ripple-hz %se6"\n' \
	    $$mhz $$mhz $$mhz >> $(RIPPLE_FREQ)/ripple.toml; \
	done
	signoff sim $(RIPPLE_FREQ)/ripple.toml ripple_3 ripple_30 --corner ss_hot --samples 0 -j 2 --out $(RIPPLE_FREQ)/run

# the model's frequency from -40 to 120 C at 1.08, 1.2 and 1.32 V at each corner, fitted by the model bench
MODEL_RECORD = build/model_record
MODEL_JOBS ?= 4
model-record: all layout extracted
	signoff sim signoff/flosonic.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j $(MODEL_JOBS) --out $(MODEL_RECORD)/run
	$(PYTHON) -m flosonic.model record $(MODEL_RECORD)/run/spec/model $(MODEL_RECORD)/frequency.csv

# the datasheet's plots in doc/plots, from runs of the extracted macro
PLOTS = build/plots
plots: model-record
	signoff sim signoff/flosonic.toml loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out $(PLOTS)/loop
	signoff sim signoff/flosonic.toml regulator --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out $(PLOTS)/regulator
	signoff sim signoff/flosonic.toml ramp ripple --corner ss_hot --samples 0 -j 2 --out $(PLOTS)/transient
	ln -sfn transient $(PLOTS)/ramp
	ln -sfn transient $(PLOTS)/ripple
	$(PYTHON) doc/plots.py $(PLOTS) $(MODEL_RECORD)/frequency.csv
	$(PYTHON_EXE) doc/layout_picture.py flosonic

# the ramp bench stretched to 20 us, with the supply current on the extracted macro for the datasheet's start-up
# figures, and with each branch's current on the schematic, since the extraction renumbers the devices
STARTUP = build/startup
STARTUP_OUT ?= $(STARTUP)/run
STARTUP_SCHEMATIC_OUT ?= $(STARTUP)/schematic
STARTUP_CORNERS ?= tt ss_hot ss_cold ff_cold
startup: all layout extracted
	mkdir -p $(STARTUP)
	@# the reference may be the ideal 20 uA or rise with the supply, and the record takes it as the bench has it
	@# a pwl without a dc value gives the noise run's operating point no reference, and a third of the noise
	test $$(grep -Ec '^Iref vdd iref (20u|(dc 20u )?pwl\(0 0 1u 20u\))$$' benches/ramp.sp) -eq 1 || \
	  { echo "benches/ramp.sp: no reference 'Iref vdd iref 20u' or 'Iref vdd iref [dc 20u] pwl(0 0 1u 20u)'" >&2; exit 1; }
	sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#parts/#$(CURDIR)/benches/parts/#' \
	    -e 's#^tran 40p 10u 0 40p$$#tran 40p 20u 0 40p#' \
	    -e 's#^save v(xp) v(xn) v(xdut.vreg)$$#save v(xp) v(xn) v(xdut.vreg) i(vsup)#' \
	    -e 's#^wrdata ramp.txt vd vreg$$#let idd = -i(vsup)\nwrdata startup.txt vd idd#' \
	    benches/ramp.sp > $(STARTUP)/startup.sp
	test $$(grep -Ec '^(tran 40p 20u 0 40p|save v\(xp\) v\(xn\) v\(xdut.vreg\) i\(vsup\)|wrdata startup.txt vd idd)$$' $(STARTUP)/startup.sp) -eq 3 || \
	  { echo "benches/ramp.sp: no 10 us transient, save or wrdata line to replace" >&2; exit 1; }
	sed -e 's#\.\./cells/#$(CURDIR)/cells/#' -e 's#parts/#$(CURDIR)/benches/parts/#' \
	    -e 's#^tran 40p 10u 0 40p$$#tran 40p 20u 0 40p#' \
	    -e "s#^save v(xp) v(xn) v(xdut.vreg)\$$#$$($(PYTHON) -m flosonic.startup --deck-line save)#" \
	    -e "s#^wrdata ramp.txt vd vreg\$$#$$($(PYTHON) -m flosonic.startup --deck-line write)#" \
	    benches/ramp.sp > $(STARTUP)/branches.sp
	test $$(grep -Ec '^(tran 40p 20u 0 40p|save v\(xp\) v\(xn\) v\(xdut.vreg\) i\(vsup\) @.*|wrdata branches.txt vd idd .*)$$' $(STARTUP)/branches.sp) -eq 3 || \
	  { echo "$(STARTUP)/branches.sp: no 20 us transient, or no branch save or wrdata line from flosonic.startup" >&2; exit 1; }
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $(STARTUP)/startup.toml
	sed -n '/^options/p' signoff/flosonic.toml >> $(STARTUP)/startup.toml
	printf '[[bench]]\nname = "startup"\ndeck = "$(STARTUP)/startup.sp"\npost = "python3 -m flosonic.startup"\n' >> $(STARTUP)/startup.toml
	printf '[[bench]]\nname = "branches"\ndeck = "$(STARTUP)/branches.sp"\npost = "python3 -m flosonic.startup --branches"\n' >> $(STARTUP)/startup.toml
	signoff sim $(STARTUP)/startup.toml startup --corner $(subst $(space),$(comma),$(STARTUP_CORNERS)) --samples 0 -j 2 --out $(STARTUP_OUT)
	signoff sim $(STARTUP)/startup.toml branches --schematic --corner $(subst $(space),$(comma),$(STARTUP_CORNERS)) --samples 0 -j 2 \
	  --out $(STARTUP_SCHEMATIC_OUT)
	@echo "startup: supply current of the extracted macro in $(STARTUP_OUT)/spec/startup"
	@echo "branches: each branch's current, and the total, of the schematic in $(STARTUP_SCHEMATIC_OUT)/spec/branches"

# settled steady runs at three temperatures at tt on the extracted macro, beside the model's frequency at 1.2 V
# a failed row (exit 1) still leaves its frequencies, and the table stops on any that is missing
TEMP_RECORD = build/temperature_record
TEMP_RECORD_C = -40 25 120
temperature-record: model-record
	rm -rf $(TEMP_RECORD)/run
	signoff sim signoff/flosonic.toml steady --corner tt --at temp=$(subst $(space),$(comma),$(TEMP_RECORD_C)) \
	  --samples 0 -j 2 --out $(TEMP_RECORD)/run || test $$? -eq 1
	$(PYTHON) -m flosonic.temperature $(TEMP_RECORD)/run/spec/steady $(MODEL_RECORD)/frequency.csv $(TEMP_RECORD)/table.md \
	  --corner tt --temperatures $(TEMP_RECORD_C)

# every transistor's margin above its saturation voltage at the operating point, on the schematic since the
# extraction renumbers the devices, at the slow corners near the ripple's trough and at tt and ff_cold
SATURATION = build/saturation
SATURATION_RUNS = ss_cold:1.06 ss_cold:1.08 ss_hot:1.06 ss_hot:1.08 tt:1.2 ff_cold:1.32
saturation: all
	mkdir -p $(SATURATION)
	$(PYTHON) -m flosonic.saturation deck $(SATURATION)/saturation.sp
	sed -i -e 's#^\.include \.\./cells/#.include $(CURDIR)/cells/#' -e 's#^\.include parts/#.include $(CURDIR)/benches/parts/#' $(SATURATION)/saturation.sp
	sed -n '1,/^\[spice\]/p' signoff/flosonic.toml > $(SATURATION)/saturation.toml
	sed -n '/^options/p' signoff/flosonic.toml >> $(SATURATION)/saturation.toml
	printf '[[bench]]\nname = "saturation"\ndeck = "$(SATURATION)/saturation.sp"\n' >> $(SATURATION)/saturation.toml
	for run in $(SATURATION_RUNS); do \
	  signoff sim $(SATURATION)/saturation.toml saturation --schematic --corner $${run%:*} --at vdd=$${run#*:} --samples 0 -j 1 \
	    --out $(SATURATION)/run/$${run%:*}_$${run#*:} > $(SATURATION)/$${run%:*}_$${run#*:}.out 2>&1 || exit 1; \
	done
	$(PYTHON) -m flosonic.saturation table $(SATURATION)/table.md \
	  $(foreach run,$(SATURATION_RUNS),$(run)=$(SATURATION)/run/$(subst :,_,$(run))/spec/saturation/$(firstword $(subst :, ,$(run)))_vdd_$(lastword $(subst :, ,$(run)))/run.log)
