# kemslewmod: tests, sign-off and single bench runs
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/kemslewmod.toml
CORNER ?= tt
XIN ?= 0.3
SLOW ?= 0
SINE_OUT ?= build/signoff/sine.$(CORNER)
CROSSINGS := signoff/crossings/kemslewmod.toml
CROSSING_CORNERS := ss_cold,ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives,ff_hot_high,tt_hot_high,ss_hot_high
CROSSING_BENCHES := gain stab2 startup settle
JOBS ?= 1

.PHONY: help check test pytest signoff pending sim sine crossings timing plots results clean layout rules layout_plot linearity

help:
	@echo "make check        unit tests of the measurement code, the loop models and the rule script (about a minute)"
	@echo "make test         what CI runs: check, layout, rules, both sign-offs and the pending list (about half an hour on 8 cores)"
	@echo "make sim          whole modulator at CORNER (tt), SLOW (0) and XIN (0.3): bitstream mean and power (2 to 10 CPU-min)"
	@echo "make layout       draw ota1 into build/ota1.gds from the sizes in cells/ota1.sp"
	@echo "make rules        our own LU.b and wide-metal spacing check of build/ota1.gds"
	@echo "make layout_plot  redraw doc/plots/ota1_layout.png"
	@echo "make sine         -6 dBFS sine through the whole modulator at CORNER, outside CI (over an hour)"
	@echo "make crossings    shortest bench of each block at the crossing corners, outside CI"
	@echo "make timing       CPU seconds a clock cycle of the dc deck in both modes"
	@echo "make linearity    DC transfer of the model from PARAMS=FILE, -0.9 to +0.9 FS, outside CI (about 25 CPU-s)"
	@echo "make plots        redraw doc/plots/settle_tt.png"
	@echo "make results      copy the last signoff run's table into the README"
	@echo "make clean        remove build/"

check: pytest

test: pytest layout rules signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# A verdict other than PASS or OPEN, or a missing verdict line, fails the target.
signoff:
	@mkdir -p build/signoff
	@echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)" > build/signoff/commit.txt
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config | tee $$log; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $$log); \
	  echo "$$config: $$verdict (exit $$status)"; \
	  [[ $$status -eq 0 && $$verdict =~ ^SIGNOFF\ (PASS|OPEN) ]] || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ota1 layout from its schematic's sizes, our own rule check on it, and its picture
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: build/ota1.gds

build/ota1.gds: layout/ota1.py cells/ota1.sp
	@mkdir -p build
	$(KLAYOUT) -r layout/ota1.py

rules: build/ota1.gds
	$(PYTHON) layout/rules.py build/ota1.gds

layout_plot: build/ota1.gds
	$(KLAYOUT) -r layout/plot.py

# whole modulator at one corner, DC input XIN in full scale
# signoff sim exits non-zero when any row at these settings misses (the slow-mode
# power row in fast mode, say), so the target checks for the printed mean instead.
sim: layout
	@mkdir -p build
	signoff sim $(CONFIG) dc -j 1 --samples 0 --corner $(CORNER) --at slow=$(SLOW) --at xin=$(XIN) \
	  | tee build/sim.log
	@grep -q "mean=" build/sim.log

# whole modulator with a -6 dBFS sine in fast mode, outside CI (over an hour a corner)
sine: layout
	@mkdir -p build
	signoff sim $(CONFIG) sine -j 1 --samples 0 --corner $(CORNER) --out $(SINE_OUT) \
	  | tee build/sine.$(CORNER).log
	@grep -q "sndr_db=" build/sine.$(CORNER).log

# shortest bench of ota1, of ota2 and of the whole modulator, and int1's settling, at each crossing, fast mode,
# outside CI. A row missed at a crossing does not stop the loop; a bench that printed
# no figure at a corner, or only ngspice's reason for stopping, fails the target.
crossings: layout
	@mkdir -p build
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench -j $(JOBS) --samples 0 --corner $(CROSSING_CORNERS) --at slow=0 \
	    --out build/signoff/crossings.$$bench | tee build/crossings.$$bench.log; \
	done
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $$(tr , ' ' <<< "$(CROSSING_CORNERS)"); do \
	    grep -qE "^$$bench $$corner [^:]*: [a-z_][a-z0-9_]*=" build/crossings.$$bench.log || { echo "$$bench $$corner: no figures"; status=1; }; \
	  done; \
	done; \
	exit $$status

# DC transfer of the real-number model in 0.01 FS steps, 65,536 cycles a level, outside CI
linearity:
	@[[ -n "$(PARAMS)" ]] || { echo "make linearity needs PARAMS=FILE, a parameter JSON file"; exit 1; }
	$(PYTHON) -m kemslewmod.model linearity $(PARAMS)

# CPU seconds a clock cycle of the dc deck, one thread
timing: layout
	$(PYTHON) -m kemslewmod.timing $(CONFIG)

clean:
	rm -rf build
plots: layout
	$(PYTHON) -m kemslewmod.plots
results:
	$(PYTHON) -m kemslewmod.results
