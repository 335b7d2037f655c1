SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out signoff/%.limits.toml signoff/scratch_%.toml,$(wildcard signoff/*.toml))

.PHONY: all channel check test signoff sizing tables clean

all: channel

include rtl/rtl.mk

# the channel at typical: code 4 trip point and the flag sequence of the trip bench
channel: rtl
	signoff sim signoff/sylis.toml trip --corner tt | tee build/channel_tt.txt
	@grep -h -E "^ramp step|READY after" build/signoff/sylis.sim.trip/spec/trip/tt/run.log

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
