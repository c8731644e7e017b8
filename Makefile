# jujube-strobe

CORNER ?= tt_0p70v_25c
CONFIG := signoff/jujube_strobe.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_m40c

.PHONY: check test signoff loop model logic bench plots behavioural crossings wireload ring-noise-check tables datasheet

# Run the tests beside the sign-off, keeping each one's output whole
check:
	$(MAKE) --no-print-directory -j2 --output-sync=target test signoff

test:
	$(PYTHON) -m pytest -q tests

# Share the runs that several benches make alike (the phase detector and ring fits) within one sign-off run
signoff:
	rm -rf build/deck_cache
	JUJUBE_DECK_CACHE=$(CURDIR)/build/deck_cache signoff run $(CONFIG)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt_0p70v_25c

bench:
	@test -n "$(BLOCK)" || { echo "usage: make bench BLOCK=<bench> [CORNER=<corner>]"; exit 2; }
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# Plots, tables and doc/datasheet.md, from the folder of a whole signoff run (or RUN=build/signoff/jujube_strobe.sim.dco)
RUN ?= build/signoff/jujube_strobe
RUN_LABEL ?=

plots:
	$(PYTHON) benches/model/plot.py --run $(RUN)/spec/model --out-dir doc
	$(PYTHON) benches/dco/plot.py $(foreach corner,$(CORNERS),$(RUN)/spec/dco/$(corner)/dco_bands.csv) --out doc/dco_tuning.png
	$(PYTHON) benches/loop/plot.py $(RUN)/spec/loop/$(CORNER)/lock_transient.csv --label "loop bench, $(CORNER), schematic beside the model" --out doc/lock_transient.png

# Results table of the README and the datasheet, naming the run with RUN_LABEL
tables: datasheet
	$(PYTHON) -m jujube.tables --run $(RUN) --label "$(RUN_LABEL)"

datasheet:
	$(PYTHON) -m jujube.datasheet --run $(RUN) --label "$(RUN_LABEL)"

behavioural:
	$(PYTHON) benches/behavioural/run.py

# Sweeps outside CI, each writing its document in doc/
crossings:
	$(PYTHON) benches/sweeps/crossings.py --jobs $(JOBS)

wireload:
	$(PYTHON) benches/sweeps/wireload.py --jobs $(JOBS) --estimated $(RUN)/spec/values.csv

# Ring noise estimate against seeded noise sources, outside CI (35 to 60 minutes at the slow corner)
ring-noise-check:
	$(PYTHON) benches/ring_noise/check.py --corner ss_0p665v_105c
