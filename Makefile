SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

.PHONY: all channel check test signoff sizing tables clean

all: channel

include rtl/rtl.mk

# the channel at typical: code 4 trip point and the flag sequence of the trip bench
channel: rtl
	signoff sim signoff/sylis.toml trip --corner tt --samples 0
	@grep -h -E "^READY after|^trip_mv|^ramp step" build/signoff/sylis.sim.trip/spec/trip/tt/run.log

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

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
	fbswitch:ss_cold fbswitch:tt \
	chain:tt chain:ss_cold chain:ff_hot \
	dac:tt dac:ss_cold dac:ff_hot \
	phase:tt phase:ss_cold phase:ff_hot \
	bias_pd:ff_hot seq_cosim:tt seq_gl:ff_hot ramp:ss_cold

.PHONY: review
review: rtl
	@mkdir -p build/review
	@for run in $(REVIEW_RUNS); do \
	  IFS=: read bench corner at <<< "$$run"; \
	  out=build/review/$$bench.$$corner$${at:+.$$at}.txt; \
	  echo "signoff sim $$bench --corner $$corner $${at:+--at $$at}"; \
	  signoff sim signoff/sylis.toml $$bench --corner $$corner --samples 0 $${at:+--at $$at} > $$out 2>&1 || { cat $$out; exit 1; }; \
	  head -n 2 $$out; \
	done

# drawn preamplifier; signoff needs its GDS
.PHONY: layout
layout: build/gds/sylis_preamp.gds

build/gds/sylis_preamp.gds: layout/sylis_preamp.py
	$(PYTHON) layout/sylis_preamp.py $@

signoff: layout

doc/sylis_preamp_layout.png: build/gds/sylis_preamp.gds layout/render.py
	klayout -zz -r layout/render.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := dac phase headroom settling stability fbswitch chain seq_cosim
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench):,$(CROSSING_CORNERS))) \
	trip:ss_cold_1v98 trip:ff_hot_1v62

# a failed run is shown and the rest still run, and the target then fails
.PHONY: crossings
crossings: rtl
	@mkdir -p build/crossings
	@failed=0; \
	for run in $(CROSSING_RUNS); do \
	  IFS=: read bench corner <<< "$$run"; \
	  out=build/crossings/$$bench.$$corner.txt; \
	  echo "signoff sim signoff/review/crossings.toml $$bench --corner $$corner"; \
	  if signoff sim signoff/review/crossings.toml $$bench --corner $$corner --samples 0 > $$out 2>&1; then \
	    head -n 2 $$out; \
	  else \
	    cat $$out; failed=1; \
	  fi; \
	done; \
	exit $$failed
