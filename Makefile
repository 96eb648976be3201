# PIGQUAD build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/pigquad.toml

.PHONY: all layout gds loop loop-full probe test unit signoff pending osc buf power refstop blocks crossings plots flow absorbed

CORNER ?= tt
JOBS ?= 4
BLOCK_BENCHES := pfd cp pfd_cp hold vtoi ring corestart bufalone div iqdet iqdet_phase
CROSSINGS := ss_cold,ff_hot_low,ss_low_rc,ff_high_rc
MODEL_CROSSINGS := ss_cold

# transistor loop at the typical corner, with the bench's progress as it runs
all: loop

# ring core GDS from its Magic script, then Magic's extraction with parallel fingers merged
layout: gds
	signoff extract layout/extract.toml pq_ringcore
	$(PYTHON) scripts/merge_fingers.py build/extracted/pq_ringcore.spice build/layout/pq_ringcore.spice

gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/pq_ringcore.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@test -s build/layout/pq_ringcore.gds

loop: layout
	bash scripts/follow.sh $(CONFIG) loop tt

# whole transistor loop from a phase error to lock, one corner a run (about an hour or more)
loop-full: layout
	bash scripts/follow.sh $(CONFIG) loop_full $(CORNER)

# one device of each ring class offset by -10, 0 and +10 mV at ss near 800 MHz, and its flicker's jitter
probe: layout
	bash scripts/follow.sh $(CONFIG) probe ss

osc: layout
	bash scripts/follow.sh $(CONFIG) osc tt

buf: layout
	bash scripts/follow.sh $(CONFIG) buf tt

power: layout
	bash scripts/follow.sh $(CONFIG) power tt

# pq_ctrl from RTL to GDS through the stock OpenROAD flow on sky130hd
flow:
	signoff sim $(CONFIG) flow

# model bench on a copy of the committed tree with the V-to-I gain doubled, which the bandwidth
# calibration must absorb (its figures are recorded, not judged in CI)
absorbed: layout
	rm -rf build/absorbed && mkdir -p build/absorbed/tree/build
	git archive HEAD | tar -x -C build/absorbed/tree
	cp -r build/layout build/absorbed/tree/build/
	cd build/absorbed/tree && patch -p1 -F0 < tests/faults/vtoi_gain_doubled.patch
	cd build/absorbed/tree && signoff sim $(CONFIG) model --corner $(CORNER) --out $(CURDIR)/build/absorbed/model

# detector and pump with the reference stopped for 200 ns, at the three corners
refstop: layout
	for corner in tt ss ff; do signoff sim $(CONFIG) pfd_cp --corner $$corner || exit 1; done

# block testbenches at one corner, stopping at the first failure
blocks: layout
	for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# block testbenches and the osc bench at the four crossing corners of benches/crossings.toml, the
# model bench at ss_cold for its tuning pole and phase margin, tabled in doc/crossings.md
crossings: layout
	mkdir -p build; status=0; for run in $(addsuffix :$(CROSSINGS),$(BLOCK_BENCHES) osc) model:$(MODEL_CROSSINGS); do \
		bench=$${run%%:*}; \
		signoff sim benches/crossings.toml $$bench --corner $${run#*:} -j $(JOBS) \
			--out build/crossings/$$bench > build/crossings.log 2>&1 || status=1; \
		cat build/crossings.log; cp build/crossings.log build/crossings/$$bench/sim.log; \
		git rev-parse --short HEAD > build/crossings/$$bench/commit; \
	done; \
	$(PYTHON) scripts/crossings.py build/crossings benches/crossings.toml > doc/crossings.md || status=1; \
	exit $$status

# unit tests, then the whole sign-off
test: unit pending layout signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

# every configuration in signoff/, the locked limits files aside
signoff:
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "make: signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

plots: gds
	$(PYTHON) scripts/plots.py
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/pq_ringcore.gds doc/plots/layout.png
