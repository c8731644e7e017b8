# jujube-strobe

CORNER ?= tt_0p70v_25c
CONFIG := signoff/jujube_strobe.toml
PYTHON ?= python3
CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_m40c

.PHONY: check test signoff loop bench dco-plot

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

bench:
	@test -n "$(BLOCK)" || { echo "usage: make bench BLOCK=<bench> [CORNER=<corner>]"; exit 2; }
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)
