# BOBRA build and checks

SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= channel
CORNER ?= tt
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
# every drawn cell, the top cell last, since it reads the others' GDS
# layout/helpers.tcl holds the procedures that the scripts share.
CELL_SCRIPTS := $(filter-out helpers,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(filter-out bobra_channel,$(CELL_SCRIPTS)) $(filter bobra_channel,$(CELL_SCRIPTS))
# cells with rhigh resistors, which get the nSD and EXTBlock layers that Magic leaves out
RHIGH_CELLS := bobra_reference

.PHONY: all test unit signoff channel bench lock clean layout extract layout-plots

all: test

# everything CI runs
test: signoff unit

# netlist rules and script tests
unit: python-packages
	$(PYTHON) -m pytest -v tests

# Python packages of the tests and scripts, where they are missing
python-packages:
	@for package in pytest numpy scipy matplotlib; do \
	  $(PYTHON) -c "import $$package" 2>/dev/null && continue; \
	  echo "installing $$package"; \
	  $(PYTHON) -m pip install -q $$package || exit 1; \
	done

# every configuration, whole, then the open items
# SIGNOFF OPEN passes here because its failures are all on signoff/pending.
signoff: extract model cosim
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
	echo "open items, signoff/pending:"; \
	if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi; \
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
	  case " $(RHIGH_CELLS) " in *" $$cell "*) \
	    $(PYTHON_EXE) layout/rhigh_layers.py build/layout/$$cell.gds \
	      || { echo "layout/rhigh_layers.py failed on $$cell"; exit 1; };; \
	  esac; \
	done

# flat extraction of the whole macro, which every row simulates
# Merging the fingers and dropping the shorted dummies cut the CPU time of a ramps run at slow by
# about a third (Simulation time).
extract: layout
	@mkdir -p build/extraction
	@echo "signoff extract layout/extraction.toml bobra_channel"
	@$(SIGNOFF) extract layout/extraction.toml bobra_channel --to build/extraction/magic \
	  > build/extraction/extract.log 2>&1 \
	  || { tail -n 20 build/extraction/extract.log; echo "signoff extract failed"; exit 1; }
	$(PYTHON) scripts/reduce_netlist.py build/extraction/magic/bobra_channel.spice bobra_channel \
	  build/extraction/bobra_channel.spice

# layout plots for doc/layout
layout-plots: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) doc/layout/plot_layout.py $$cell || exit 1; \
	done

# the main job: the channel at tt, four ramps over both ranges and two RANGE changes
# It builds the drawn blocks and the whole macro's extraction first.
channel: extract
	$(SIGNOFF) sim signoff/bobra.toml channel --corner tt

# one bench at one corner
bench: extract
	$(SIGNOFF) sim signoff/bobra.toml $(BENCH) --corner $(CORNER)

# Long runs, outside CI
# Each run keeps the output of signoff sim in build/RUN.log beside its folder build/RUN. A missed
# row ends signoff sim with exit 1, which goes into the log for the script that reads it, so the
# other runs go on. make -j runs several at once.
.PHONY: python-packages crossings mismatch tolerance FORCE
SIM_CORES ?= 2
CROSSING_CORNERS ?= slow fast_low_supply fast_slow_passives slow_fast_passives fast_cold typical_cold typical_hot slow_high_supply
CROSSING_BENCHES ?= startup sequence threshold rail impact
CROSSING_LOGS = $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings_$(bench)_$(corner).log))
MISMATCH_RUNS ?= threshold_tt ramps_slow ramps_fast margin_slow margin_fast
RATIO_SAMPLES ?= 100
RAMP_SAMPLES ?= 30
TOLERANCE_BENCHES ?= threshold ramps
TOLERANCE_LOGS = $(foreach bench,$(TOLERANCE_BENCHES),$(foreach variant,plain cshunt charge gmin,build/tolerance_$(bench)_$(variant).log))

# a run name is the bench and then the corner or the variant
run_bench = $(firstword $(subst _, ,$(1)))
run_rest = $(patsubst $(call run_bench,$(1))_%,%,$(1))

# one signoff sim run: configuration, bench, corner, samples, cores, run name, more flags
simulate = @mkdir -p build; echo "signoff sim $(1) $(2) --corner $(3) --samples $(4) $(7)"; \
  $(SIGNOFF) sim $(1) $(2) --corner $(3) --samples $(4) -j $(5) $(7) --out build/$(6) > build/$(6).log 2>&1; \
  echo "signoff sim exit $$?" >> build/$(6).log; grep -E '^row ' build/$(6).log || true

# each block's shortest bench at the crossings of the specification's ranges
# startup for the reference and level shifter, sequence for the level shifter, threshold for the
# detector, array and stage, rail and impact for the stage
crossings: $(CROSSING_LOGS)
	$(PYTHON) scripts/crossings_table.py corners/crossings.toml $(CROSSING_LOGS)

build/crossings_%.log: extract FORCE
	$(call simulate,corners/crossings.toml,$(call run_bench,$*),$(call run_rest,$*),0,1,crossings_$*)

# range ratio with 100 samples at tt, ramps and margins with 30 samples at slow and fast
mismatch: $(MISMATCH_RUNS:%=build/mismatch_%.log)
	$(PYTHON) scripts/sample_statistics.py corners/mismatch.toml $(MISMATCH_RUNS:%=build/mismatch_%)

build/mismatch_threshold_tt.log: extract FORCE
	$(call simulate,signoff/bobra.toml,threshold,tt,$(RATIO_SAMPLES),$(SIM_CORES),mismatch_threshold_tt)

build/mismatch_%.log: extract FORCE
	$(call simulate,corners/mismatch.toml,$(call run_bench,$*),$(call run_rest,$*),$(RAMP_SAMPLES),$(SIM_CORES),mismatch_$*)

# threshold and ramps at tt without cshunt and with the patch in charge form, against a plain run,
# and with gmin and abstol at 1e-17 against the charge form
# With abstol at 1e-17 the series form of the patch held the step near 0.1 us, so the gmin runs
# take the charge form, the same circuit in Norton form.
tolerance: $(TOLERANCE_LOGS)
	@status=0; \
	for bench in $(TOLERANCE_BENCHES); do \
	  $(PYTHON) scripts/tolerance_compare.py build/tolerance_$${bench}_plain.log \
	    build/tolerance_$${bench}_cshunt.log build/tolerance_$${bench}_charge.log || status=1; \
	  $(PYTHON) scripts/tolerance_compare.py build/tolerance_$${bench}_charge.log \
	    build/tolerance_$${bench}_gmin.log || status=1; \
	done; \
	exit $$status

build/tolerance_%_plain.log: extract FORCE
	$(call simulate,signoff/bobra.toml,$*,tt,0,1,tolerance_$*_plain)

build/tolerance_%_charge.log: extract FORCE
	$(call simulate,signoff/bobra.toml,$*,tt,0,1,tolerance_$*_charge,--at chargeform=1)

build/tolerance_%_gmin.log: extract FORCE
	$(call simulate,corners/tolerance_gmin.toml,$*,tt,0,1,tolerance_$*_gmin,--at chargeform=1)

build/tolerance_%_cshunt.log: extract FORCE
	$(call simulate,corners/tolerance_cshunt.toml,$*,tt,0,1,tolerance_$*_cshunt)

FORCE:

# copy of the locked limits, where shared/ sits beside the checkout
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Counter co-simulation
# vlnggen names its library after the first source ending in .v, so a SystemVerilog top leaves
# a library called .so, which the target renames. vlnggen exits 0 even when Verilator or the
# compiler fails, so only the library's presence counts as success.
.PHONY: cosim
COSIM_SOURCES := rtl/bobra_counter_cosim.sv rtl/bobra_counter.sv

cosim:
	@rm -rf build/cosim
	@mkdir -p build/cosim
	@echo "vlnggen $(COSIM_SOURCES) into build/cosim"
	@cd build/cosim && ngspice -b vlnggen -- --top-module bobra_counter_cosim $(abspath $(COSIM_SOURCES)) \
	  < /dev/null > vlnggen.log 2>&1; \
	  test -s .so || { cat vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@mv build/cosim/.so build/cosim/bobra_counter_cosim.so
	@echo "wrote build/cosim/bobra_counter_cosim.so"

# Event counter
.PHONY: logic flow

# testbench and reset test in Icarus, into build/logic
logic:
	bash benches/logic/run.sh

# stock OpenROAD flow and timing at the slow and fast corners, into build/flow
flow:
	bash flow/run.sh

# Noise of VF against VR, outside CI
# Each corner runs benches/noise.sp in build/noise/CORNER. The folder gets the kit's corner
# libraries, the options of signoff/bobra.toml and the supplies in corner.spice, as signoff writes
# them for its runs, and a .spiceinit that loads the kit's OSDI models.
.PHONY: noise
NOISE_CORNERS ?= tt slow fast
NOISE_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# process, passives, temperature, VDD and VDDL of each corner of signoff/bobra.limits.toml
NOISE_tt := tt typ 27 3.3 1.2
NOISE_slow := ss wcs 0 3.0 1.08
NOISE_fast := ff bcs 70 3.6 1.32

noise: python-packages $(NOISE_CORNERS:%=build/noise/%/noise.log)
	@set -o pipefail; $(PYTHON) scripts/noise_summary.py $(NOISE_CORNERS:%=build/noise/%) \
	  | tee build/noise/summary.md

build/noise/%/noise.log: FORCE
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -n "$(NOISE_$*)" || { echo "no noise corner called $*"; exit 1; }
	@options=$$(sed -n '/^\[spice\]/,/^\[/ s/^options = "\(.*\)"$$/\1/p' signoff/bobra.toml); \
	test -n "$$options" || { echo "no [spice] options in signoff/bobra.toml"; exit 1; }; \
	mkdir -p $(@D); \
	set -- $(NOISE_$*); \
	{ echo "* noise run at $$1, $$4 V, $$3 C, res $$2, cap $$2, hbt $$2"; \
	  for part in cornerMOSlv.lib:mos_$$1 cornerMOShv.lib:mos_$$1 cornerRES.lib:res_$$2 \
	    cornerCAP.lib:cap_$$2 cornerHBT.lib:hbt_$$2 cornerDIO.lib:dio_$$1; do \
	    echo ".lib $(NOISE_KIT)/models/$${part%%:*} $${part##*:}"; \
	  done; \
	  echo ".include $(NOISE_KIT)/models/sg13g2_bondpad.lib"; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".option seed=1 $$options"; \
	  echo ".temp $$3"; \
	  echo ".param vdd=$$4"; \
	  echo ".param vddl=$$5"; } > $(@D)/corner.spice; \
	{ echo "set num_threads=1"; \
	  echo "set ng_nomodcheck"; \
	  echo "set norefvalue"; \
	  for model in mosvar psp103 psp103_nqs r3_cmc; do \
	    echo "osdi $(NOISE_KIT)/osdi/$$model.osdi"; \
	  done; \
	  echo "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )"; } > $(@D)/.spiceinit
	@echo "ngspice benches/noise.sp at $* in $(@D)"
	@cd $(@D) && ngspice -b $(CURDIR)/benches/noise.sp > noise.log 2>&1 \
	  || { tail -n 20 noise.log; echo "benches/noise.sp failed at $*"; exit 1; }
	@grep -E '^(low|high): ' $@

# Verilog-A model
# The model bench compiles its own copy of the model in each run. build/model/ is for your decks.
.PHONY: model model-records
MODEL_CORNERS ?= tt slow fast
MODEL_TEMPS ?= 0,10,20,30,40,50,60,70
MODEL_RECORD_LOGS = $(foreach corner,$(MODEL_CORNERS),build/model_records_$(corner).log build/model_temperature_$(corner).log)

model:
	@mkdir -p build/model
	openvaf model/bobra_channel.va -o build/model/bobra_channel.osdi

# thresholds over temperature, WAKE against slope and an hour at rest, on the model at each corner
# The runs take the drawn blocks' layouts from build/layout, so run make layout first.
model-records: model python-packages $(MODEL_RECORD_LOGS)
	$(PYTHON) scripts/model_records.py collect $(MODEL_RECORD_LOGS)

build/model_records_%.log: FORCE
	@mkdir -p build; echo "signoff sim model/records.toml model_records --corner $*"
	@$(SIGNOFF) sim model/records.toml model_records --corner $* --samples 0 \
	  --out build/model_records_$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@; grep -E '^model_records ' $@ || true

build/model_temperature_%.log: FORCE
	@mkdir -p build; echo "signoff sim model/records.toml model_temperature --corner $* --at temp=$(MODEL_TEMPS)"
	@$(SIGNOFF) sim model/records.toml model_temperature --corner $* --at temp=$(MODEL_TEMPS) --samples 0 \
	  -j $(SIM_CORES) --out build/model_temperature_$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@; \
	  grep -E '^model_temperature ' $@ || true

# Datasheet records and plots, outside CI
# benches/datasheet_impact.sp runs at tt in build/datasheet/impact on the drawn blocks as signoff
# extracts them, with the corner written as signoff writes it for its runs. The supply and
# threshold benches run at tt over temperature through signoff sim, each in its own folder.
.PHONY: datasheet-data datasheet-plots
DATASHEET_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
DATASHEET_DRAWN := bobra_reference bobra_detector bobra_diode_array bobra_threshold
DATASHEET_TEMPS ?= 0,27,70
DATASHEET_RECORDS := build/datasheet/impact.csv build/datasheet/delay.csv
DATASHEET_LOGS := build/datasheet_supply.log build/datasheet_threshold.log
# runs of the delay sweep in benches/datasheet_impact.sp
DATASHEET_DELAYS := 26

datasheet-data: $(DATASHEET_RECORDS) $(DATASHEET_LOGS)

datasheet-plots: python-packages
	$(PYTHON) scripts/datasheet_plots.py

# impact transient and WAKE delay against slope on the transistors at tt
build/datasheet/impact/impact.log: FORCE
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@for cell in $(DATASHEET_DRAWN); do \
	  test -s build/layout/$$cell.gds || { echo "no build/layout/$$cell.gds, run make layout first"; exit 1; }; \
	done
	@mkdir -p $(@D)
	@echo "signoff extract signoff/bobra.toml $(DATASHEET_DRAWN)"
	@$(SIGNOFF) extract signoff/bobra.toml $(DATASHEET_DRAWN) --out build/datasheet/extract \
	  --to $(@D)/extracted > $(@D)/extract.log 2>&1 \
	  || { tail -n 20 $(@D)/extract.log; echo "signoff extract failed"; exit 1; }
	@options=$$(sed -n '/^\[spice\]/,/^\[/ s/^options = "\(.*\)"$$/\1/p' signoff/bobra.toml); \
	test -n "$$options" || { echo "no [spice] options in signoff/bobra.toml"; exit 1; }; \
	{ echo "* datasheet run at tt, 3.3 V, 27 C, res typ, cap typ, hbt typ"; \
	  for part in cornerMOSlv.lib:mos_tt cornerMOShv.lib:mos_tt cornerRES.lib:res_typ \
	    cornerCAP.lib:cap_typ cornerHBT.lib:hbt_typ cornerDIO.lib:dio_tt; do \
	    echo ".lib $(DATASHEET_KIT)/models/$${part%%:*} $${part##*:}"; \
	  done; \
	  echo ".include $(DATASHEET_KIT)/models/sg13g2_bondpad.lib"; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".option seed=1 $$options"; \
	  echo ".temp 27"; \
	  echo ".param vdd=3.3"; \
	  echo ".param vddl=1.2"; } > $(@D)/corner.spice
	@{ for cell in $(DATASHEET_DRAWN); do \
	    test -s $(@D)/extracted/$$cell.spice || { echo "signoff extract wrote no $$cell.spice" >&2; exit 1; }; \
	    echo ".include $(CURDIR)/$(@D)/extracted/$$cell.spice"; \
	  done; \
	  echo ".include $(CURDIR)/spice/bobra_level_shift.spice"; } > $(@D)/cells.spice
	@{ echo "set num_threads=1"; \
	  echo "set ng_nomodcheck"; \
	  echo "set norefvalue"; \
	  for model in mosvar psp103 psp103_nqs r3_cmc; do \
	    echo "osdi $(DATASHEET_KIT)/osdi/$$model.osdi"; \
	  done; \
	  echo "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )"; } > $(@D)/.spiceinit
	@echo "ngspice benches/datasheet_impact.sp at tt in $(@D)"
	@cd $(@D) && ngspice -b $(CURDIR)/benches/datasheet_impact.sp > impact.log 2>&1 \
	  || { tail -n 20 impact.log; echo "benches/datasheet_impact.sp failed"; exit 1; }
	@! grep -i -E 'error|timestep too small' $@ || { echo "benches/datasheet_impact.sp stopped on an error"; exit 1; }
	@grep -E '^(impact_|delay_record |delay: done)' $@

# PIE, VF, VR and WAKE of the impact as CSV
build/datasheet/impact.csv: build/datasheet/impact/impact.log
	@head -n 1 $(<D)/impact.txt | grep -q '^ *time ' || { echo "$(<D)/impact.txt has no header"; exit 1; }
	@{ echo "time_s,pie_v,vf_v,vr_v,wake_v"; \
	  awk 'NR > 1 { if (NF != 5) exit 1; print $$1 "," $$2 "," $$3 "," $$4 "," $$5 }' $(<D)/impact.txt; } > $@ \
	  || { rm -f $@; echo "$(<D)/impact.txt has a line without five columns"; exit 1; }
	@echo "wrote $@ with $$(($$(wc -l < $@) - 1)) points"

# WAKE delay against slope as CSV, an empty delay where a ramp gave no wake
build/datasheet/delay.csv: build/datasheet/impact/impact.log
	@grep -q '^delay: done' $< || { echo "$< has no end of the delay runs"; exit 1; }
	@{ echo "range,slope_vps,delay_ms"; \
	  awk '/^delay_record / { name = ($$2 == 0) ? "low" : "high"; delay = ($$4 == "none") ? "" : $$4; \
	    print name "," $$3 "," delay }' $<; } > $@
	@test $$(($$(wc -l < $@) - 1)) -eq $(DATASHEET_DELAYS) \
	  || { rm -f $@; echo "$< holds $$(grep -c '^delay_record ' $<) delay runs, not $(DATASHEET_DELAYS)"; exit 1; }
	@echo "wrote $@ with $(DATASHEET_DELAYS) runs"

# armed current and thresholds over temperature at tt
# signoff sim ends with exit 1 where a row misses, which goes into the log, so the other run goes on.
# The plot script fails where spec/values.csv lacks a figure.
build/datasheet_%.log: FORCE
	@mkdir -p build; echo "signoff sim signoff/bobra.toml $* --corner tt --at temp=$(DATASHEET_TEMPS) --samples 0"
	@$(SIGNOFF) sim signoff/bobra.toml $* --corner tt --at temp=$(DATASHEET_TEMPS) --samples 0 -j 1 \
	  --out build/datasheet_$* > $@ 2>&1; echo "signoff sim exit $$?" >> $@; grep -E '^row ' $@ || true

# Results table of README and the datasheet
# The table comes from spec/values.csv of signoff run signoff/bobra.toml in RUN. COMMIT and DATE
# name the clean-clone run of .ci/run that left it.
.PHONY: results-tables
RUN ?= build/signoff/bobra
DOCUMENTS ?= README.md doc/datasheet.md

results-tables:
	@test -n "$(COMMIT)" || { echo "results-tables needs COMMIT, the commit of the clean-clone run"; exit 1; }
	@test -n "$(DATE)" || { echo "results-tables needs DATE, the day of the clean-clone run as YYYY-MM-DD"; exit 1; }
	$(PYTHON) scripts/results_tables.py --run $(RUN) --commit $(COMMIT) --date $(DATE) $(DOCUMENTS)
