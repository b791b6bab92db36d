# kemslewmod: tests, sign-off and single bench runs
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/kemslewmod.toml
CORNER ?= tt
XIN ?= 0.3
SLOW ?= 0

.PHONY: test pytest signoff pending sim timing plots results clean

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# A verdict other than PASS or OPEN, or a missing verdict line, fails the target.
signoff:
	@mkdir -p build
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

# whole modulator at one corner, DC input XIN in full scale
# signoff sim exits non-zero when any row at these settings misses (the slow-mode
# power row in fast mode, say), so the target checks for the printed mean instead.
sim:
	@mkdir -p build
	signoff sim $(CONFIG) dc -j 1 --samples 0 --corner $(CORNER) --at slow=$(SLOW) --at xin=$(XIN) \
	  | tee build/sim.log
	@grep -q "mean=" build/sim.log

# CPU seconds a clock cycle of the dc deck, one thread
timing:
	$(PYTHON) -m kemslewmod.timing $(CONFIG)

clean:
	rm -rf build
plots:
	$(PYTHON) -m kemslewmod.plots
results:
	$(PYTHON) -m kemslewmod.results $$(git rev-parse --short HEAD)
