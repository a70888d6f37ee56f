# BOBRA build and checks

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all test unit signoff channel bench lock clean layout layout-plots

all: test

# everything CI runs
test: signoff unit

# netlist rules and script tests
unit: python-packages
	$(PYTHON) -m pytest -v tests

# Python packages of the tests and scripts, where they are missing
python-packages:
	@for package in pytest numpy scipy; do \
	  $(PYTHON) -c "import $$package" 2>/dev/null && continue; \
	  echo "installing $$package"; \
	  $(PYTHON) -m pip install -q $$package || exit 1; \
	done

# every configuration, whole
# SIGNOFF OPEN passes here because its failures are all on signoff/pending.
signoff: layout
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

# every drawn block from its Magic script
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "magic layout/$$cell.tcl"; \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	    || { cat build/layout/$$cell.log; echo "layout/$$cell.tcl failed"; exit 1; }; \
	  test -s build/layout/$$cell.gds \
	    || { cat build/layout/$$cell.log; echo "layout/$$cell.tcl wrote no GDS"; exit 1; }; \
	  grep -E '^(cell|wrote) ' build/layout/$$cell.log; \
	done

# layout plots for doc/layout
layout-plots: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) doc/layout/plot_layout.py $$cell || exit 1; \
	done

# the main job: the channel at tt, four impacts over both ranges
channel:
	$(SIGNOFF) sim signoff/bobra.toml channel --corner tt

# one bench at one corner
bench:
	$(SIGNOFF) sim signoff/bobra.toml $(BENCH) --corner $(CORNER)

# Long runs, outside CI
# Each run keeps the output of signoff sim in build/RUN.log beside its folder build/RUN. A missed
# row ends signoff sim with exit 1, which goes into the log for the script that reads it, so the
# other runs go on. make -j runs several at once.
.PHONY: python-packages crossings mismatch tolerance FORCE
SIM_CORES ?= 2
CROSSING_CORNERS ?= slow fast_low_supply fast_slow_passives slow_fast_passives fast_cold typical_cold typical_hot
CROSSING_BENCHES ?= startup threshold rail impact
CROSSING_LOGS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings_$(bench)_$(corner).log))
MISMATCH_RUNS ?= threshold_tt ramps_slow ramps_fast margin_slow margin_fast
RATIO_SAMPLES ?= 100
RAMP_SAMPLES ?= 30
TOLERANCE_BENCHES ?= threshold ramps
TOLERANCE_LOGS = $(foreach bench,$(TOLERANCE_BENCHES),$(foreach variant,plain gmin cshunt,build/tolerance_$(bench)_$(variant).log))

# a run name is the bench and then the corner or the variant
run_bench = $(firstword $(subst _, ,$(1)))
run_rest = $(patsubst $(call run_bench,$(1))_%,%,$(1))

# one signoff sim run: configuration, bench, corner, samples, cores, run name
simulate = @mkdir -p build; echo "signoff sim $(1) $(2) --corner $(3) --samples $(4)"; \
  $(SIGNOFF) sim $(1) $(2) --corner $(3) --samples $(4) -j $(5) --out build/$(6) > build/$(6).log 2>&1; \
  echo "signoff sim exit $$?" >> build/$(6).log; grep -E '^row ' build/$(6).log || true

# each block's shortest bench at the crossings of the specification's ranges
# startup for the reference and level shifter, threshold for the detector, array and stage, rail
# and impact for the stage
crossings: $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py corners/crossings.toml $(CROSSING_LOGS)

build/crossings_%.log: layout FORCE
	$(call simulate,corners/crossings.toml,$(call run_bench,$*),$(call run_rest,$*),0,1,crossings_$*)

# range ratio with 100 samples at tt, ramps and margins with 30 samples at slow and fast
mismatch: $(MISMATCH_RUNS:%=build/mismatch_%.log)
	$(PYTHON) scripts/sample_statistics.py corners/mismatch.toml $(MISMATCH_RUNS:%=build/mismatch_%)

build/mismatch_threshold_tt.log: layout FORCE
	$(call simulate,signoff/bobra.toml,threshold,tt,$(RATIO_SAMPLES),$(SIM_CORES),mismatch_threshold_tt)

build/mismatch_%.log: layout FORCE
	$(call simulate,corners/mismatch.toml,$(call run_bench,$*),$(call run_rest,$*),$(RAMP_SAMPLES),$(SIM_CORES),mismatch_$*)

# threshold and ramps at tt with gmin and abstol at 1e-17, and without cshunt, against a plain run
tolerance: $(TOLERANCE_LOGS)
	@status=0; \
	for bench in $(TOLERANCE_BENCHES); do \
	  $(PYTHON) scripts/tolerance_compare.py build/tolerance_$${bench}_plain.log \
	    build/tolerance_$${bench}_gmin.log build/tolerance_$${bench}_cshunt.log || status=1; \
	done; \
	exit $$status

build/tolerance_%_plain.log: layout FORCE
	$(call simulate,signoff/bobra.toml,$*,tt,0,1,tolerance_$*_plain)

build/tolerance_%.log: layout FORCE
	$(call simulate,corners/tolerance_$(call run_rest,$*).toml,$(call run_bench,$*),tt,0,1,tolerance_$*)

FORCE:

# copy of the locked limits, where shared/ sits beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
