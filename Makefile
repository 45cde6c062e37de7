CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac offset thd settle iq psrr track startup
BENCH ?= ac
CORNER ?= tt_1v20_27c
PYTHON ?= python3
KIT ?= ihp-sg13g2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout klayout -zz
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/*.py))

.PHONY: all tables gds layout-png bench typical offset300 review signoff test unit clean

all: tables

# GM/ID TABLES
tables: build/gmid/tables/summary.md

build/gmid/tables/summary.md: scripts/gmid.py
	$(PYTHON) scripts/gmid.py

# LAYOUT
gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -rd kit=$(KIT) -rd output=$@ -r $<

layout-png: $(LAYOUTS:%=doc/layout/%.png)

doc/layout/%.png: build/gds/%.gds scripts/layout_png.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -r scripts/layout_png.py

# ONE BENCH AT ONE CORNER
bench: gds
	signoff sim signoff/jonbuf.toml $(BENCH) --corner $(CORNER)

# EVERY BENCH AT THE TYPICAL CORNER
typical: gds
	@set -e; mkdir -p build; for bench in $(BENCHES); do \
		signoff sim signoff/jonbuf.toml $$bench --corner tt_1v20_27c > build/typical.$$bench.log; \
	done
	@head -n 2 build/signoff/jonbuf.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/jonbuf.sim.$$bench/spec/table.md; done

# 300 MISMATCH SAMPLES OF THE OFFSET BENCH
offset300: gds
	@mkdir -p build
	signoff sim signoff/jonbuf.toml offset --corner tt_1v20_27c --samples 300 | tee build/offset300.log

# DESIGN REVIEW RUNS
review: gds
	$(PYTHON) scripts/review.py all
	$(PYTHON) scripts/review.py op --corner tt_1v20_27c --vin low
	$(PYTHON) scripts/review.py op --corner tt_1v20_27c --vin high

# SIGN-OFF
signoff: gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

unit:
	$(PYTHON) -m pytest -q tests

test: tables unit signoff

clean:
	rm -rf build spec
