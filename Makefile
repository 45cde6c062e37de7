CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac offset thd settle iq psrr track startup
BENCH ?= ac
CORNER ?= tt_1v20_27c
PYTHON ?= python3

.PHONY: all tables bench typical review signoff test unit clean

all: tables

# GM/ID TABLES
tables: build/gmid/tables/summary.md

build/gmid/tables/summary.md: scripts/gmid.py
	$(PYTHON) scripts/gmid.py

# ONE BENCH AT ONE CORNER
bench:
	signoff sim signoff/jonbuf.toml $(BENCH) --corner $(CORNER)

# EVERY BENCH AT THE TYPICAL CORNER
typical:
	@set -e; for bench in $(BENCHES); do \
		signoff sim signoff/jonbuf.toml $$bench --corner tt_1v20_27c | tee build/typical.$$bench.log; \
	done

# DESIGN REVIEW RUNS
review: tables
	$(PYTHON) scripts/review.py all

# SIGN-OFF
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

unit:
	$(PYTHON) -m pytest -q tests

test: tables unit signoff

clean:
	rm -rf build spec
