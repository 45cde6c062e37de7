CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac offset thd settle iq psrr track startup supply_step rail
BENCH ?= ac
CORNER ?= tt_1v20_27c
PYTHON ?= python3
KIT ?= ihp-sg13g2
# The kit's PCell library writes its preprocessed code to one fixed name in
# the temporary folder and removes it, so KLayout runs that overlap (two
# copies of the project, or make -j) race for it. Each run gets its own.
KLAYOUT = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout klayout -zz
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/*.py))

.PHONY: all tables gds layout-png plots datasheet sense-line iq-mismatch crossings model-records bench typical offset300 review signoff layout-rules placement op-check test unit clean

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
	signoff sim signoff/jonbuf.toml offset --corner tt_1v20_27c --samples 300 -j 2 --out build/offset300 | tee build/offset300.log

# PLOTS
# The settle tail at the slow hot corner, with the fitted time constant of the
# RB*CB doublet (78 ns, extracted).
plots: gds
	signoff sim signoff/jonbuf.toml settle --corner ss_1v14_105c
	$(PYTHON) -m scripts.plot_settle_tail build/signoff/jonbuf.sim.settle/spec/settle/ss_1v14_105c doc/plots/settle_tail.png 78

# DATASHEET CURVES
# Each entry is one signoff sim of a datasheet bench, with the drawn blocks
# extracted. The runs go one after another, their operating points are checked
# for a fallback to a transient, and then the plots and the picture of the
# drawn core are written to doc/plots/.
DATASHEET_RUNS := \
	"datasheet_loop --corner tt_1v20_27c --out build/datasheet/datasheet_loop" \
	"datasheet_step --corner tt_1v20_27c --out build/datasheet/datasheet_step" \
	"datasheet_thd --corner tt_1v20_27c --out build/datasheet/datasheet_thd" \
	"datasheet_track --corner tt_1v20_27c --out build/datasheet/datasheet_track" \
	"datasheet_iq --corner tt_1v20_27c --at vdd=1.14,1.17,1.2,1.23,1.26 -j 2 --out build/datasheet/datasheet_iq_supply" \
	"datasheet_iq --corner tt_1v20_27c --at temp=0,27,55,80,105 -j 2 --out build/datasheet/datasheet_iq_temp" \
	"datasheet_psrr --corner tt_1v20_27c --out build/datasheet/datasheet_psrr" \
	"datasheet_psrr_gp --corner tt_1v20_27c --out build/datasheet/datasheet_psrr_gp" \
	"datasheet_supply_step --corner tt_1v20_27c --out build/datasheet/datasheet_supply_step" \
	"datasheet_noise --corner tt_1v20_27c --out build/datasheet/datasheet_noise" \
	"datasheet_iq_level --corner tt_1v20_27c --out build/datasheet/datasheet_iq_level"

datasheet: gds
	@mkdir -p build/datasheet
	@set -e; for run in $(DATASHEET_RUNS); do \
		command="signoff sim signoff/jonbuf.toml $$run"; \
		echo "$$command"; \
		$$command > $${run##* }.log; \
	done
	$(PYTHON) -m scripts.check_op build/datasheet
	$(PYTHON) -m scripts.plot_datasheet build/datasheet doc/plots
	$(KLAYOUT) -rd gds_folder=build/gds -rd png=doc/plots/core_layout.png -r scripts/core_png.py

# SENSE-LINE TABLE
# The ac bench with the leaves extracted at the two corners that bound the
# phase margin, over the sense-line resistance and the far-end capacitance.
SENSE_LINE_RUN := signoff sim signoff/jonbuf.toml ac --corner ff_1v26_0c,ss_1v14_0c \
	--at rline=150,300,500 --at cload=10p,15p,20p,25p,30p,40p,60p,80p -j 6 --out build/sense_line

sense-line: gds
	@mkdir -p build
	$(SENSE_LINE_RUN) > build/sense_line.log || echo "exit status $$?, a row missed or a run failed" >> build/sense_line.log
	$(PYTHON) -m scripts.sense_line build/sense_line | tee build/sense_line.md

# OUTPUT-STAGE CURRENT UNDER MISMATCH AT EACH END OF THE SUPPLY
# The output_stage_current_mismatch row's 30 samples at 1.14, 1.2 and 1.26 V,
# and 300 samples of the same, leaves extracted.
IQ_MISMATCH_RUN := signoff sim signoff/jonbuf.toml iqout --corner tt_1v20_27c --at vdd=1.14,1.2,1.26 -j 6

iq-mismatch: gds
	@mkdir -p build
	$(IQ_MISMATCH_RUN) --samples 30 --out build/iq_mismatch30 > build/iq_mismatch30.log || echo "exit status $$?, a row missed or a run failed" >> build/iq_mismatch30.log
	$(IQ_MISMATCH_RUN) --samples 300 --out build/iq_mismatch300 > build/iq_mismatch300.log || echo "exit status $$?, a row missed or a run failed" >> build/iq_mismatch300.log
	@grep -h "mismatch:" build/iq_mismatch30.log build/iq_mismatch300.log

# CROSSINGS
# The shortest benches at the corners beyond the sign-off five, outside CI.
# Results are recorded in doc/crossings.md.
CROSSINGS := ss_1v26_0c,ff_1v14_105c,ss_1v14_0c_bcs,ss_1v14_105c_bcs,ff_1v26_105c_wcs,ff_1v26_0c_wcs
CROSSING_BENCHES := offset iqout loops track startup ac settle

crossings: gds
	@mkdir -p build/crossings
	@set -e; for bench in $(CROSSING_BENCHES); do \
		echo "signoff sim signoff/crossings/jonbuf_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2"; \
		signoff sim signoff/crossings/jonbuf_crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 2 > build/crossings/$$bench.log \
			|| echo "exit status $$?, a row missed or a run failed" >> build/crossings/$$bench.log; \
		cp build/signoff/jonbuf.sim.$$bench/spec/table.md build/crossings/$$bench.md; \
	done

# RECORDS ON THE MODEL
# The model bench sets the model's card at each corner, and the record decks in
# benches/records/ run on it with plain ngspice. A miss or a failed run stays in
# doc/model_records.md, and the target then exits non-zero only for a failed run.
RECORD_CORNERS := tt_1v20_27c,ss_1v14_105c,ff_1v26_105c
RECORD_MODEL := signoff sim signoff/jonbuf.toml model --corner $(RECORD_CORNERS) -j 2 --out build/records/model

model-records: gds
	rm -rf build/records
	@mkdir -p build/records
	@start=$$(date +%s.%N); status=0; \
	echo "$(RECORD_MODEL)"; \
	$(RECORD_MODEL) > build/records/model.log 2>&1 || status=$$?; \
	$(PYTHON) -m scripts.model_records build/records --corners $(RECORD_CORNERS) \
		--model-command "$(RECORD_MODEL)" --model-status $$status --started $$start

# DESIGN REVIEW RUNS
# Each entry is one signoff sim of a review bench, and its result files name
# the whole command. The runs go one after another, two cores each.
REVIEW_RUNS := \
	"review_op --corner ss_1v14_0c --at level=0,0.5,1 --out build/review/op_ss_1v14_0c" \
	"review_op --corner ff_1v26_105c --at level=0.5 --out build/review/op_ff_1v26_105c" \
	"review_op --corner tt_1v20_27c --at level=0,0.5,1 --out build/review/op_tt_1v20_27c" \
	"review_op --corner ss_1v14_0c,ff_1v26_105c --at vdd=1.14,1.26 --at level=0,1 --out build/review/op_battery" \
	"review_iq --out build/review/iq" \
	"review_sweep --corner ss_1v14_0c,tt_1v20_27c,ff_1v26_105c --out build/review/sweep" \
	"review_poles --corner tt_1v20_27c,ss_1v14_105c --at level=0,0.5,1 --out build/review/poles"

review: gds
	rm -f doc/review/*.md
	@set -e; for run in $(REVIEW_RUNS); do \
		command="signoff sim signoff/jonbuf.toml $$run --schematic -j 2"; \
		echo "$$command"; \
		$$command; \
		$(PYTHON) -m scripts.review report "$$command"; \
	done
	$(PYTHON) -m scripts.review index

# SIGN-OFF
signoff: gds
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# PROJECT CHECK OF LU.b AND WIDE-METAL SPACING
layout-rules: gds
	@gds=$$(ls build/gds/*.gds 2>/dev/null); \
	if [ -z "$$gds" ]; then echo "layout-rules: no GDS in build/gds" >&2; exit 1; fi; \
	$(PYTHON) scripts/layout_rules.py $$gds

# PLACEMENT OF MATCHED UNITS
# LVS compares connectivity only, so the common centroids of the input pairs and
# the summing mirror, and the replicas' places in the output rows, are read from
# the schematic names that the layout scripts attach to each MOS instance.
PLACED := jonbuf_input jonbuf_sum jonbuf_out

placement: gds
	$(PYTHON) scripts/placement.py $(PLACED:%=build/gds/%.gds)

# OPERATING POINTS
# A failed ngspice operating point falls back to a transient without an error,
# so every run log of the sign-off run is read for that fallback.
op-check:
	$(PYTHON) -m scripts.check_op $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

unit:
	$(PYTHON) -m pytest -q tests

test: tables unit gds layout-rules placement signoff op-check

clean:
	rm -rf build spec
