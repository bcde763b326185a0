PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout sim mismatch crossings reference compare test pytest signoff pending datasheet datasheet-samples clean

all: netlists decoder layout

include rtl/decoder.mk

# GENERATED NETLISTS
RAMP_FULL_DECKS := $(foreach index,0 1 2 3,benches/dac/ramp_full_$(index).sp benches/dac/ramp_full_5ns_$(index).sp)
DAC_DECKS := $(RAMP_FULL_DECKS) $(addprefix benches/dac/,ramp.sp ramp_5ns.sp linearity.sp model_codes.sp model_step.sp \
  linearity_transient.sp superposition_transient.sp model_codes_transient.sp)
netlists: cells/idac_array.sp cells/idac_rpair.sp $(DAC_DECKS) benches/dac/starting_guesses.sp benches/blocks/starting_guesses.sp \
  benches/blocks/unit_pair.sp

cells/idac_array.sp: cells/array.py
	$(PYTHON) cells/array.py --output $@

cells/idac_rpair.sp: cells/rpair.py
	$(PYTHON) cells/rpair.py --output $@

$(DAC_DECKS) benches/dac/starting_guesses.sp benches/blocks/starting_guesses.sp benches/blocks/unit_pair.sp &: benches/dac/decks.py cells/array.py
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
# CI runs 16 samples at each corner. These runs add 32 other samples (seed 7) at each, because
# the sink stack is tightest when hot and the amplifier inputs when cold. Every corner runs even
# when one fails, so the failures are recorded too, and the target then fails.
mismatch: all
	@status=0; \
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim signoff/idac.toml linearity --corner $$corner --samples 32 --seed 7 --out build/mismatch/$$corner || status=1; \
	done; exit $$status

# EARLIER DECKS
# The transient decks that the static rows, the model's levels and the settling rows were taken
# from before, at the locked corners and on the CI samples, outside CI. make compare holds the
# last recorded CI run against them, row by row, with doc/compare_runs.py.
REFERENCE_BENCHES := linearity superposition model ramp ramp_full settling settling_fine
CI_RUN ?= build/signoff/idac

reference: all
	$(SIGNOFF) sim benches/dac/reference.toml $(REFERENCE_BENCHES) --out build/reference

compare:
	$(PYTHON) doc/compare_runs.py build/reference/spec/values.csv $(CI_RUN)/spec/values.csv \
	  --rename settling_backward_fine=settling_backward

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
