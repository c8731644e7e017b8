# jujube-strobe

CORNER ?= tt_0p70v_25c
CONFIG := signoff/jujube_strobe.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_m40c
# signoff prints a bench's lines only when it ends, so these show each bench's progress lines as they come
FOLLOW := tools/follow_logs.sh
SIM := build/signoff/jujube_strobe.sim

.PHONY: check test test-logged signoff loop loop-far model logic bench plots behavioural crossings wireload ring-noise-check tables datasheet \
	python-packages

# Install the pinned Python packages of requirements.txt into $(PYTHON)'s environment where any is missing or at
# another version. ngspice, Icarus, Yosys, OpenSTA, OpenROAD, the kit and signoff are the machine's.
python-packages:
	@$(PYTHON) -c 'import importlib.metadata as m, sys; pins = [line.split("#")[0].strip().split("==") for line in open("requirements.txt")]; sys.exit(any(m.version(name) != version for name, version in (pin for pin in pins if len(pin) == 2)))' 2>/dev/null \
		|| { echo "installing the pinned Python packages of requirements.txt into $$($(PYTHON) -c 'import sys; print(sys.prefix)')"; \
		     $(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt; }

# Run the tests beside the sign-off. The sign-off's progress lines come as they are written, and the tests'
# output is kept in build/pytest.log and printed whole when they end, so that the two do not mix mid-line.
check: python-packages
	$(MAKE) --no-print-directory -j2 test-logged signoff

test: python-packages
	$(PYTHON) -m pytest -q tests

test-logged: python-packages
	@mkdir -p build
	@echo "tests: $(PYTHON) -m pytest -q tests, output in build/pytest.log when they end"
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; status=$$?; cat build/pytest.log; exit $$status

signoff: python-packages
	$(FOLLOW) build/signoff/jujube_strobe signoff run $(CONFIG)

loop: python-packages
	$(FOLLOW) $(SIM).loop signoff sim $(CONFIG) loop --corner $(CORNER)

# The transistor loop from a far preset phase, outside CI (about 20 minutes at the slow corner)
LOOP_STEP ?= -14
LOOP_CYCLES ?= 72
loop-far: python-packages
	JUJUBE_LOOP_STEP=$(LOOP_STEP) JUJUBE_LOOP_CYCLES=$(LOOP_CYCLES) \
		$(FOLLOW) build/signoff/loop-far signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-far

model: python-packages
	$(FOLLOW) $(SIM).model signoff sim $(CONFIG) model --corner $(CORNER)

logic: python-packages
	$(FOLLOW) $(SIM).logic signoff sim $(CONFIG) logic --corner tt_0p70v_25c

bench: python-packages
	@test -n "$(BLOCK)" || { echo "usage: make bench BLOCK=<bench> [CORNER=<corner>]"; exit 2; }
	$(FOLLOW) $(SIM).$(BLOCK) signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# Plots, tables and doc/datasheet.md, from the folder of a whole signoff run (or RUN=build/signoff/jujube_strobe.sim.dco)
RUN ?= build/signoff/jujube_strobe
RUN_LABEL ?=

plots: python-packages
	$(PYTHON) benches/model/plot.py --run $(RUN)/spec/model --out-dir doc
	$(PYTHON) benches/dco/plot.py $(foreach corner,$(CORNERS),$(RUN)/spec/dco/$(corner)/dco_bands.csv) --out doc/dco_tuning.png
	$(PYTHON) benches/loop/plot.py $(RUN)/spec/loop/$(CORNER)/lock_transient.csv --label "loop bench, $(CORNER), schematic beside the model" --out doc/lock_transient.png

# Results table of the README and the datasheet, naming the run with RUN_LABEL
tables: datasheet
	$(PYTHON) -m jujube.tables --run $(RUN) --label "$(RUN_LABEL)"

datasheet: python-packages
	$(PYTHON) -m jujube.datasheet --run $(RUN) --label "$(RUN_LABEL)"

behavioural: python-packages
	$(PYTHON) benches/behavioural/run.py

# Sweeps outside CI, each writing its document in doc/
crossings: python-packages
	$(PYTHON) benches/sweeps/crossings.py --jobs $(JOBS)

wireload: python-packages
	$(PYTHON) benches/sweeps/wireload.py --jobs $(JOBS) --estimated $(RUN)/spec/values.csv

# Ring noise estimate against seeded noise sources, outside CI (35 to 60 minutes at the slow corner)
ring-noise-check: python-packages
	$(PYTHON) benches/ring_noise/check.py --corner ss_0p665v_105c
