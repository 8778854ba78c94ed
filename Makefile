# dhara-front: the RGC transimpedance amplifier on IHP SG13G2.
#
#   make results   the main job: every bench at every corner through signoff, the results table
#                  (build/signoff/rgc_tia/spec/table.md) and the datasheet PNGs in doc/img/
#   make test      the tests: the measurements' pytest suite, every sizing page, the margins, then the main job
#   make gmid      gm/ID tables of the kit's sg13_lv devices (build/gmid/), read by sizing/*.py
#   make sizing    every block's sizing page, printed
#   make margins   the RGC input's Vds - Vdsat per device at the four locked corners, from the schematic
#   make datasheet the datasheet's curves (doc/img/) and tables (doc/datasheet.md, README.md) from the
#                  last whole run, and the layout PNG
#   make stimuli   regenerate the committed PRBS stimulus files (benches/lib/prbs7_*.sp)
#   make mismatch  record outside CI: the eye and each stage's offset on 12 mismatch samples (doc/mismatch.md)
#   make crossings record outside CI: the short benches at the crossings of the ranges (doc/crossings.md)
SHELL := /bin/bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all results test pytest signoff gmid sizing margins layout layout-png stimuli datasheet clean mismatch crossings

all: results

gmid: build/gmid/sg13_lv_nmos.csv
build/gmid/sg13_lv_nmos.csv: sizing/gmid_tables.py
	$(PYTHON) sizing/gmid_tables.py --jobs $(JOBS)

sizing: gmid
	@for f in sizing/rgc_core.py sizing/back_end.py sizing/offset_loop.py; do \
	  echo "== $$f"; (cd sizing && $(PYTHON) $$(basename $$f)) || exit 1; done

margins:
	signoff sim signoff/records/rgc_tia_records.toml margins --schematic --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS)

# Drawn core (KLayout PCells); the PNG in doc/img is remade only on request
layout: build/gds/rgc_core.gds
build/gds/rgc_core.gds: layout/rgc_core.py circuits/rgc_in.spice circuits/gain2.spice circuits/rgc_core.spice
	$(PYTHON) layout/rgc_core.py
layout-png:
	$(PYTHON) layout/rgc_core.py --png

stimuli:
	$(PYTHON) -m dhara.prbs --write-benches

pytest:
	$(PYTHON) -m pytest -q tests

# signoff prints its verdict last; it exits 0 on PASS and OPEN (all that fails is pending), 1 on FAIL.
signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== pending (signoff/pending)"; cat signoff/pending

# The curves, the results table (datasheet and README) and the model's parameters, from the last
# whole run
datasheet: layout-png
	mkdir -p doc/img
	$(PYTHON) -m dhara.plots datasheet build/signoff/rgc_tia -o doc/img
	$(PYTHON) -m dhara.sheet build/signoff/rgc_tia --doc README.md --datasheet doc/datasheet.md

results: signoff datasheet
	@cat build/signoff/rgc_tia/spec/table.md

test: pytest sizing margins results

# RECORDS
# Outside CI, and outside test and results. Three ngspice runs at a time at most; sample k has seed k.
RECORDS := signoff/records/rgc_tia_records.toml
RECORD_JOBS ?= 3
MISMATCH_CORNERS := ss_hot,ff_cold
CROSSING_CORNERS := tt,ss_cold_bcs,ff_hot_lv,ss_hot_bcs,ff_cold_wcs,sf_tt,fs_tt

# signoff sim exits 1 when a row is missed. The record keeps the miss, so only another exit stops
# the target; a run that printed nothing stands as "none" in the tables.
SIM_RECORD = signoff sim $(RECORDS) $(1) -j $(RECORD_JOBS) || test $$? -eq 1

# signoff runs no nominal transfer beside the samples (it has no row), so that takes a run of its own.
mismatch:
	$(call SIM_RECORD,eye ac transfer --corner $(MISMATCH_CORNERS) --samples 12 --out build/records/mismatch)
	$(call SIM_RECORD,transfer --corner $(MISMATCH_CORNERS) --out build/records/mismatch_nominal)
	$(PYTHON) -m dhara.records mismatch build/records/mismatch build/records/mismatch_nominal \
	  --corners $(MISMATCH_CORNERS) --doc doc/mismatch.md

crossings:
	$(call SIM_RECORD,ac noise loop power eye transfer --corner $(CROSSING_CORNERS) --samples 0 --out build/records/crossings)
	$(call SIM_RECORD,margins --corner $(CROSSING_CORNERS) --samples 0 --schematic --out build/records/crossings_margins)
	$(PYTHON) -m dhara.records crossings build/records/crossings build/records/crossings_margins --corners $(CROSSING_CORNERS) --doc doc/crossings.md

clean:
	rm -rf build
