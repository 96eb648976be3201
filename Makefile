# PIGQUAD build and checks

PYTHON ?= python3
CONFIG := signoff/pigquad.toml

.PHONY: all loop test unit signoff pending osc power refstop plots

# transistor loop at the typical corner
all: loop

loop:
	signoff sim $(CONFIG) loop --corner tt

osc:
	signoff sim $(CONFIG) osc --corner tt

power:
	signoff sim $(CONFIG) power --corner tt

# detector and pump with the reference stopped for 200 ns, at the three corners
refstop:
	for corner in tt ss ff; do signoff sim $(CONFIG) pfd_cp --corner $$corner || exit 1; done

# unit tests, then the whole sign-off
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

plots:
	$(PYTHON) scripts/plots.py
