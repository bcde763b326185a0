PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout sim mismatch crossings test pytest signoff pending datasheet datasheet-samples clean

all: netlists decoder layout

include rtl/decoder.mk

# GENERATED NETLISTS
RAMP_FULL_DECKS := $(foreach index,0 1 2 3,benches/dac/ramp_full_$(index).sp)
DAC_DECKS := $(RAMP_FULL_DECKS) $(addprefix benches/dac/,ramp.sp linearity.sp superposition.sp model_codes.sp)
netlists: cells/idac_array.sp cells/idac_rpair.sp $(DAC_DECKS) benches/blocks/unit_pair.sp

cells/idac_array.sp: cells/array.py
	$(PYTHON) cells/array.py --output $@

cells/idac_rpair.sp: cells/rpair.py
	$(PYTHON) cells/rpair.py --output $@

$(DAC_DECKS) benches/blocks/unit_pair.sp &: benches/dac/decks.py cells/array.py
	$(PYTHON) benches/dac/decks.py

# DRAWN BLOCKS
layout: build/gds/idac_array.gds build/gds/idac_rpair.gds

build/gds/idac_array.gds: layout/array.py layout/drawing.py cells/array.py
	$(PYTHON) layout/array.py --output $@

build/gds/idac_rpair.gds: layout/rpair.py layout/drawing.py cells/rpair.py
	$(PYTHON) layout/rpair.py --output $@

# LINEARITY AT TT
sim: all
	$(SIGNOFF) sim signoff/idac.toml linearity --corner tt --samples 0

# MISMATCH
# CI runs 16 samples at tt. These runs add 32 other samples at tt (seed 7), and 16 at each
# extreme corner, because the sink stack is tightest when hot and the amplifier inputs when cold.
# Every corner runs even when one fails, so the failures are recorded too, and the target then
# fails.
mismatch: all
	@status=0; \
	$(SIGNOFF) sim signoff/idac.toml linearity superposition --corner tt --samples 32 --seed 7 --out build/mismatch/tt || status=1; \
	$(SIGNOFF) sim signoff/idac.toml linearity superposition --corner ss_cold --samples 16 --out build/mismatch/ss_cold || status=1; \
	$(SIGNOFF) sim signoff/idac.toml linearity superposition --corner ff_hot --samples 16 --out build/mismatch/ff_hot || status=1; \
	exit $$status

# CROSSINGS
# Each block's shortest bench at the crossing corners of benches/blocks/crossings.toml, outside CI.
# The table goes to build/crossings/table.rst for the section Crossings of doc/design.rst.
CROSSING_BENCHES := v2i_dc v2i_loop tia_dc tia_loop tia_step array_dc driver_tran v2i_startup rpair_ratio

# The table is typed even when a run fails, so its failures are listed, and the target then fails.
crossings: all
	@status=0; \
	$(SIGNOFF) sim benches/blocks/crossings.toml $(CROSSING_BENCHES) --out build/crossings -j 3 || status=1; \
	$(PYTHON) benches/blocks/crossings_table.py build/crossings/spec/values.csv > build/crossings/table.rst || status=1; \
	exit $$status

# EVERYTHING CI RUNS
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration's last line is its verdict, and only SIGNOFF PASS is signed off.
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# DATASHEET
# The table of specification rows and the plots of doc/datasheet.rst, from a recorded run of
# signoff/idac.toml and a model run with mismatch samples, outside CI.
DATASHEET_RUN ?= build/signoff/idac/spec
DATASHEET_RUN_NAME ?= the run in $(DATASHEET_RUN)
DATASHEET_SAMPLES ?= build/datasheet/model_samples/spec

datasheet-samples: all
	$(SIGNOFF) sim signoff/idac.toml model --corner tt --samples 8 -j 4 --out build/datasheet/model_samples

datasheet:
	$(PYTHON) doc/datasheet_table.py $(DATASHEET_RUN)/values.csv --run "$(DATASHEET_RUN_NAME)"
	$(PYTHON) doc/plots.py $(DATASHEET_RUN) --samples $(DATASHEET_SAMPLES) --run-name "$(DATASHEET_RUN_NAME)"

clean:
	rm -rf build
