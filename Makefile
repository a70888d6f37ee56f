# BOBRA build and checks

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt

.PHONY: all test unit signoff channel bench lock clean

all: test

# everything CI runs
test: signoff unit

# netlist rules
unit:
	$(PYTHON) -m pytest -v tests

# every configuration, whole
# SIGNOFF OPEN passes here because its failures are all on signoff/pending.
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/$$name.signoff.log; \
	  code=$${PIPESTATUS[0]}; \
	  verdict=$$(grep -E '^SIGNOFF ' build/$$name.signoff.log | tail -n 1); \
	  echo "$$name: $${verdict:-no verdict} (exit $$code)"; \
	  if [ $$code -ne 0 ] || [ -z "$$verdict" ]; then status=1; fi; \
	done; \
	exit $$status

# the main job: the channel at tt, four impacts over both ranges
channel:
	$(SIGNOFF) sim signoff/bobra.toml channel --corner tt

# one bench at one corner
bench:
	$(SIGNOFF) sim signoff/bobra.toml $(BENCH) --corner $(CORNER)

# copy of the locked limits, where shared/ sits beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
