SHELL := /bin/bash
PYTHON ?= python3
comma := ,
# every configuration, the longest first
CONFIG_ORDER := sylis sylis_gnd sylis_preamp sylis_stage2 sylis_latch sylis_dac
CONFIGS := $(CONFIG_ORDER:%=signoff/%.toml) \
	$(filter-out $(CONFIG_ORDER:%=signoff/%.toml) signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all channel check test signoff sizing tables clean

all: channel

include rtl/rtl.mk

# the channel at typical: code 4 trip point and the flag sequence of the trip bench
channel: rtl
	signoff sim signoff/sylis.toml trip --corner tt --samples 0
	@grep -h -E "^READY after|^trip_mv|^ramp step" build/signoff/sylis.sim.trip/spec/trip/tt/run.log

test:
	$(PYTHON) -m pytest -q tests

# one configuration at a time with a worker per core, so that no more simulations run at once
# than there are cores; a failed one is shown and the rest still run
signoff: rtl
	@mkdir -p build/logs
	@failed=0; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "signoff run -j $(JOBS) $$config"; \
	  start=$$SECONDS; \
	  signoff run -j $(JOBS) $$config > $$log 2>&1 || failed=1; \
	  cat $$log; \
	  echo "$$config took $$((SECONDS - start)) s"; \
	done; \
	exit $$failed

check: test signoff

tables:
	$(PYTHON) sizing/tables.py sizing/tables

sizing: tables
	$(PYTHON) sizing/derive.py sizing/tables

clean:
	rm -rf build

# review runs at the corners and crossings the design review names, outside CI
REVIEW_RUNS := \
	headroom:ff_hot:vdd=1.62 headroom:ss_cold:vdd=1.98 \
	settling:tt settling:ss_cold settling:ff_hot \
	memory:tt memory:ss_cold memory:ff_hot \
	fbswitch:ss_cold fbswitch:tt \
	chain:tt chain:ss_cold chain:ff_hot \
	dac:tt dac:ss_cold dac:ff_hot \
	phase:tt phase:ss_cold phase:ff_hot \
	bias_pd:ff_hot seq_cosim:tt seq_gl:ff_hot ramp:ss_cold

# the ground macro's review runs: headroom and settling at every corner, the pmos tails where BIASOK
# rises, and the decisions around the threshold (design review cases 18 to 21); make crossings runs
# the same benches at the four crossings
GND_REVIEW_RUNS := \
	headroom:tt headroom:ss_cold headroom:ff_hot \
	settling:tt settling:ss_cold settling:ff_hot \
	memory:tt memory:ss_cold memory:ff_hot \
	release:tt release:ss_cold release:ff_hot \
	fbswitch:tt fbswitch:ss_cold fbswitch:ff_hot \
	chain:tt chain:ss_cold chain:ff_hot

.PHONY: review
review: rtl layout
	@mkdir -p build/review
	@for run in $(REVIEW_RUNS:%=sylis:%) $(GND_REVIEW_RUNS:%=sylis_gnd:%); do \
	  IFS=: read config bench corner at <<< "$$run"; \
	  out=build/review/$$config.$$bench.$$corner$${at:+.$$at}.txt; \
	  echo "signoff sim signoff/$$config.toml $$bench --corner $$corner $${at:+--at $$at}"; \
	  signoff sim signoff/$$config.toml $$bench --corner $$corner --samples 0 $${at:+--at $$at} > $$out 2>&1 || { cat $$out; exit 1; }; \
	  head -n 2 $$out; \
	done

# drawn cells; signoff simulates their extractions, so every run needs the GDS
DRAWN := sylis_preamp sylis_stage2 sylis_latch sylis_dac

.PHONY: layout layout-plots
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py layout/amplifier.py
	$(PYTHON) layout/$*.py $@

signoff channel: layout

layout-plots: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/render.py
	klayout -zz -rd cell=$* -r layout/render.py

# the drawn latch's own offset at its inputs at tt, ss_cold and ff_hot, without mismatch and as the sigma
# of 30 samples, outside CI
.PHONY: latch-alone
latch-alone: layout
	signoff sim -j $(JOBS) --out build/latch_alone signoff/review/latch_alone.toml latch_alone

# each macro's residual offset split into the shares of the preamplifier's, stage 2's and the latch's
# mismatch, 30 samples at each corner, outside CI
.PHONY: offset-budget
offset-budget: rtl layout
	@for config in sylis sylis_gnd; do \
	  for corner in tt ss_cold ff_hot; do \
	    $(PYTHON) scripts/offset_budget.py $$config --corner $$corner --jobs $(JOBS) --groups preamp,stage2,latch || exit 1; \
	  done; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := dac phase headroom settling stability fbswitch chain seq_cosim
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix crossings:$(bench):,$(CROSSING_CORNERS))) \
	crossings:trip:ss_cold_1v98 crossings:trip:ff_hot_1v62
# the ground macro's own blocks: its preamplifier and stage 2 (headroom, settling, fbswitch, stability, chain)
# and the pmos tails where BIASOK rises
GND_CROSSING_BENCHES := headroom settling release fbswitch stability chain
CROSSING_RUNS += $(foreach bench,$(GND_CROSSING_BENCHES),$(addprefix crossings_gnd:$(bench):,$(CROSSING_CORNERS)))

# a failed run is shown and the rest still run, and the target then fails
.PHONY: crossings
crossings: rtl
	@mkdir -p build/crossings
	@failed=0; \
	for run in $(CROSSING_RUNS); do \
	  IFS=: read config bench corner <<< "$$run"; \
	  out=build/crossings/$$config.$$bench.$$corner.txt; \
	  echo "signoff sim signoff/review/$$config.toml $$bench --corner $$corner"; \
	  if signoff sim signoff/review/$$config.toml $$bench --corner $$corner --samples 0 > $$out 2>&1; then \
	    head -n 2 $$out; \
	  else \
	    cat $$out; failed=1; \
	  fi; \
	done; \
	exit $$failed

# ramp bench with the supply held at fixed levels, and the release threshold, outside CI
RAMP_LEVELS := 1.0,1.1,1.2,1.3,1.4,1.5,1.6
RAMP_CORNERS := tt,ss_cold,ff_hot

.PHONY: ramp-sweep
ramp-sweep: rtl
	@mkdir -p build/ramp-sweep
	signoff sim signoff/sylis.toml release --corner $(RAMP_CORNERS) --samples 0 -j 3 --out build/ramp-sweep/release > build/ramp-sweep/release.txt 2>&1 || { cat build/ramp-sweep/release.txt; exit 1; }
	@echo "signoff sim signoff/sylis.toml ramp --corner $(RAMP_CORNERS) --samples 0 -j 3 --at hold=0 --at hold_vdd=$(RAMP_LEVELS)"
	@# the rows fail on every level where READY stays low, so the table below judges each run
	-@signoff sim signoff/sylis.toml ramp --corner $(RAMP_CORNERS) --samples 0 -j 3 --at hold=0 --at hold_vdd=$(RAMP_LEVELS) --out build/ramp-sweep/ramp > build/ramp-sweep/ramp.txt 2>&1
	@$(MAKE) --no-print-directory ramp-table

# table of the last ramp-sweep: a held level passes with READY low throughout or every flag right
.PHONY: ramp-table
ramp-table:
	@printf "%-8s %-7s %-7s\n" corner rise_V fall_V
	@bad=0; for log in build/ramp-sweep/release/spec/release/*/run.log; do \
	  awk -v run=$$(basename $$(dirname $$log)) '$$2 == "=" { value[$$1] = $$3 } \
	    END { good = ("biasok_rise_vdd" in value) && ("biasok_fall_vdd" in value); \
	      if (good) printf "%-8s %-7.3f %-7.3f\n", run, value["biasok_rise_vdd"], value["biasok_fall_vdd"]; \
	      else printf "%-8s missing\n", run; \
	      exit !good }' $$log || bad=1; \
	done; \
	printf "%-8s %-5s %-7s %-6s %-6s %-6s %-6s %-6s %s\n" corner held biasok ready early wrong cycles cpu_s result; \
	for log in build/ramp-sweep/ramp/spec/ramp/*/run.log; do \
	  run=$$(basename $$(dirname $$log)); \
	  awk -v corner=$${run%%_hold_*} -v held=$${run##*_} '$$2 == "=" { value[$$1] = $$3 } \
	    /^Total analysis time/ { cpu = $$NF } \
	    END { biasok = ("biasok_vdd" in value) ? sprintf("%.3f", value["biasok_vdd"]) : "low"; \
	      ready = value["ready_rose"] == 1 ? "high" : "low"; \
	      wrong = ("wrong_first_flag" in value) ? value["wrong_first_flag"] : "-"; \
	      cycles = ("wake_cycles" in value) ? value["wake_cycles"] : "-"; \
	      good = ("ready_rose" in value) && ("wake_missed" in value) && value["wake_missed"] == 0 && value["early_ready"] == 0 && (ready == "low" || wrong == 0); \
	      printf "%-8s %-5s %-7s %-6s %-6s %-6s %-6s %-6.0f %s\n", corner, held, biasok, ready, value["early_ready"], wrong, cycles, cpu, good ? "ok" : "FAIL"; \
	      exit !good }' $$log || bad=1; \
	done; exit $$bad

# model sweeps on the parameters that the model bench extracts at each corner, and the transistor
# code bench at the same corners with its windows scaled by T/300 K, outside CI. The code bench's own
# row, at 27 C only, fails away from tt, so the runs' exit codes are not read; each run must instead
# print a trip point for all eight codes
SWEEP := build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot

.PHONY: sweep
sweep: layout
	@mkdir -p $(SWEEP)
	signoff sim signoff/sylis.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) --samples 0 -j 3 \
	  --out $(SWEEP)/bench > $(SWEEP)/bench.txt 2>&1 || { cat $(SWEEP)/bench.txt; exit 1; }
	@head -n 3 $(SWEEP)/bench.txt
	@for run in tt:1 ss_cold:0.7772 ff_hot:1.3272; do \
	  corner=$${run%:*}; \
	  signoff sim signoff/sylis.toml codes --corner $$corner --samples 0 --at window=$${run#*:} \
	    --out $(SWEEP)/codes/$$corner > $(SWEEP)/codes.$$corner.txt 2>&1; \
	  log=$$(ls $(SWEEP)/codes/$$corner/spec/codes/$${corner}_window_*/run.log 2>/dev/null); \
	  if [ -z "$$log" ] || [ "$$(grep -c "^code [0-7] trip" $$log)" != 8 ]; then \
	    cat $(SWEEP)/codes.$$corner.txt; echo "code bench at $$corner: not every code found its trip point" >&2; exit 1; \
	  fi; \
	  grep "^code [0-7] trip" $$log | tr '\n' ' '; echo; \
	done
	@set -o pipefail; for corner in $(SWEEP_CORNERS); do \
	  echo "model sweep at $$corner"; mkdir -p $(SWEEP)/$$corner; \
	  $(PYTHON) scripts/model_sweep.py $(SWEEP)/bench/spec/model/$$corner/model_params.txt $(SWEEP)/$$corner \
	    | tee $(SWEEP)/$$corner/summary.txt || exit 1; \
	done

# active and power-down current at every corner, outside CI
SUPPLY := build/supply

.PHONY: supply
supply: rtl layout
	@mkdir -p $(SUPPLY)
	@for bench in active powerdown; do \
	  signoff sim signoff/sylis.toml $$bench --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(SUPPLY)/$$bench \
	    > $(SUPPLY)/$$bench.txt 2>&1 || { cat $(SUPPLY)/$$bench.txt; exit 1; }; \
	  grep "^$$bench " $(SUPPLY)/$$bench.txt; \
	done

# datasheet curves from the last signoff run of sylis.toml, make sweep and make supply
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/sylis/spec $(SWEEP) $(SUPPLY) doc
